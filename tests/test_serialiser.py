import numpy as np
import pytest

from mobstak import serialiser


def step(time, crossings, high=1.8, edge=20e-12):
    volts = np.zeros(len(time))
    for index, crossing in enumerate(crossings):
        rising = np.clip((time - crossing) / edge + 0.5, 0, 1)
        volts = volts + (rising if index % 2 == 0 else -rising) * high
    return volts


def grid(offset=0.0):
    return np.linspace(0, 4.2e-9, 4201) + offset


# HOLD
def test_hold_margin():
    for offset in (0.0, 0.37e-12):
        time = grid(offset)
        clock = step(time, np.array([0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0]) * 1e-9)
        first = step(time, np.array([1.2, 3.25]) * 1e-9)
        second = step(time, np.array([2.3, 3.9]) * 1e-9)

        # falling edges at 2 and 3 ns, rising edges at 1.5, 2.5 and 3.5 ns, data at 1.2, 2.3, 3.25 and 3.9 ns
        for data in ([first, second], [second, first]):
            assert serialiser.hold_margin(time, data, clock, "fall", 1e-9, 0.9) == pytest.approx(0.25, abs=1e-9)
            assert serialiser.hold_margin(time, data, clock, "rise", 1e-9, 0.9) == pytest.approx(0.4, abs=1e-9)
        assert serialiser.hold_margin(time, [first, second], clock, "fall", 2e-9, 0.9) == pytest.approx(0.125, abs=1e-9)


def test_hold_margin_bad_input():
    time = grid()
    clock = step(time, np.array([0.5, 1.0, 1.5, 2.0]) * 1e-9)
    data = step(time, np.array([1.2, 1.7]) * 1e-9)
    with pytest.raises(ValueError):
        serialiser.hold_margin(time, [], clock, "fall", 1e-9, 0.9)
    with pytest.raises(ValueError):
        serialiser.hold_margin(time, [np.zeros(len(time))], clock, "fall", 1e-9, 0.9)
    with pytest.raises(ValueError):
        serialiser.hold_margin(time, [data[:-1]], clock, "fall", 1e-9, 0.9)
    with pytest.raises(ValueError):
        serialiser.hold_margin(time, [np.where(time > 2e-9, np.nan, data)], clock, "fall", 1e-9, 0.9)
    with pytest.raises(ValueError):
        serialiser.hold_margin(time, [data], clock, "fall", 0, 0.9)
    for edge in (None, "falling"):
        with pytest.raises(ValueError):
            serialiser.hold_margin(time, [data], clock, edge, 1e-9, 0.9)


# SKEW
def test_edge_skew():
    for offset in (0.0, 0.37e-12):
        time = grid(offset)
        lines = [step(time, np.array([1.0, 2.0, 3.0]) * 1e-9),
                 step(time, np.array([1.03, 2.01, 3.0]) * 1e-9),
                 step(time, np.array([1.01, 2.0, 3.05]) * 1e-9)]
        for order in (lines, lines[::-1]):
            assert serialiser.edge_skew(time, order, 0.9, "rise", 200e-12) == pytest.approx(50e-12, abs=1e-15)
            assert serialiser.edge_skew(time, order, 0.9, "fall", 200e-12) == pytest.approx(10e-12, abs=1e-15)
            assert serialiser.edge_skew(time, order, 0.9, None, 200e-12) == pytest.approx(50e-12, abs=1e-15)


def test_edge_skew_bad_input():
    time = grid()
    with pytest.raises(ValueError):
        serialiser.edge_skew(time, [np.zeros(len(time))], 0.9, "rise", 200e-12)
    with pytest.raises(ValueError):
        serialiser.edge_skew(time, [step(time, [1e-9])[:-1]], 0.9, "rise", 200e-12)


# DUTY CYCLE
def test_duty_cycle():
    for offset in (0.0, 0.37e-12):
        time = grid(offset)
        edges = np.array([0.2, 0.6, 1.2, 1.6, 2.2, 2.6, 3.2, 3.6]) * 1e-9
        assert serialiser.duty_cycle(time, step(time, edges), 0.9) == pytest.approx(0.4, abs=1e-9)
        assert serialiser.duty_cycle(time, 1.8 - step(time, edges), 0.9) == pytest.approx(0.6, abs=1e-9)


def test_duty_cycle_bad_input():
    time = grid()
    with pytest.raises(ValueError):
        serialiser.duty_cycle(time, step(time, [1e-9, 2e-9]), 0.9)
    with pytest.raises(ValueError):
        serialiser.duty_cycle(time, np.full(len(time), np.inf), 0.9)


# DECK
def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if not line.startswith("*")]


def test_deck_instances_match_their_subcircuits():
    ports = {}
    for level in serialiser.SPICE_LEVELS:
        for words in joined_lines((serialiser.ROOT / level).read_text()):
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = len(words) - 2
    env = {"name": "tt", "process": "tt", "vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    instances = [words for words in joined_lines(serialiser.serialiser_deck(env))
                 if words and words[0].startswith("x") and words[-1] in ports]
    assert {words[-1] for words in instances} >= {"clocks", "ser_nrz", "ser_pam", "driver"}
    for words in instances:
        assert len(words) - 2 == ports[words[-1]], words[0]


# STAGE MARGINS
PHASES = {"settle_84": 0.1, "settle_42": 0.2, "settle_final": 0.3}  # where a stage's data change in its cycle
RUN = 32e-9


def stage_clock(time, period):
    # Rises a quarter period into each cycle and falls three quarters in
    cycles = np.arange(round(RUN / period)) * period
    return step(time, np.sort(np.concatenate([cycles + 0.25 * period, cycles + 0.75 * period])))


def stage_plot(time, settle, hold, late_first=False):
    """Probe waveforms of every stage, whose data change at the stage's phase of each cycle, except one net that
    changes settle seconds before two falling edges and one that changes hold seconds after two others."""
    data = {}
    for name, (clock, period, nets) in serialiser.stage_probes().items():
        data[f"v({clock})"] = stage_clock(time, period)
        regular = step(time, (np.arange(round(RUN / period)) + PHASES[name]) * period)
        data.update({f"v({net})": regular for net in nets})
        late, early = (nets[0], nets[-1]) if late_first else (nets[-1], nets[0])
        data[f"v({late})"] = step(time, np.array([3.75, 5.75]) * period - settle[name])
        data[f"v({early})"] = step(time, np.array([4.75, 6.75]) * period + hold[name])
    return data


@pytest.mark.parametrize("offset", [0.0, 0.37e-12, 0.81e-12])
@pytest.mark.parametrize("late_first", [False, True])
def test_stage_margins_are_taken_on_the_falling_edge(offset, late_first):
    time = np.arange(-0.5e-9, RUN + 1e-9, 1e-12) + offset
    settle = {"settle_84": 1.0e-9, "settle_42": 0.8e-9, "settle_final": 0.35e-9}
    hold = {"settle_84": 0.8e-9, "settle_42": 0.6e-9, "settle_final": 0.1e-9}
    figures = serialiser.margin_figures(time, stage_plot(time, settle, hold, late_first), 1.8)

    # on the rising edges they would read 15, 25, 5, 10, 40 and 5%
    assert serialiser.CAPTURE_EDGE == "fall"
    assert figures == pytest.approx({"settle_84_pct": 25, "hold_84_pct": 20, "settle_42_pct": 40, "hold_42_pct": 30,
                                     "settle_final_pct": 35, "hold_final_pct": 10}, abs=1e-6)
    assert list(figures) == ["settle_84_pct", "hold_84_pct", "settle_42_pct", "hold_42_pct", "settle_final_pct",
                             "hold_final_pct"]


def test_stage_margins_are_shares_of_each_stage_period():
    time = np.arange(-0.5e-9, RUN + 1e-9, 1e-12) + 0.37e-12
    same = dict.fromkeys(PHASES, 0.2e-9)
    figures = serialiser.margin_figures(time, stage_plot(time, same, same), 1.8)
    assert figures == pytest.approx({"settle_84_pct": 5, "hold_84_pct": 5, "settle_42_pct": 10, "hold_42_pct": 10,
                                     "settle_final_pct": 20, "hold_final_pct": 20}, abs=1e-6)


def test_stage_margins_fail_on_missing_or_garbled_waveforms():
    time = np.arange(-0.5e-9, RUN + 1e-9, 2e-12) + 0.37e-12
    margins = dict.fromkeys(PHASES, 0.2e-9)
    good = stage_plot(time, margins, margins)
    serialiser.margin_figures(time, good, 1.8)

    data = dict(good)
    del data["v(xtx.xpam.b1_s2)"]
    with pytest.raises(ValueError, match="xtx.xpam.b1_s2"):
        serialiser.margin_figures(time, data, 1.8)
    data = dict(good)
    del data["v(xtx.ck2s)"]
    with pytest.raises(ValueError, match="xtx.ck2s"):
        serialiser.margin_figures(time, data, 1.8)

    garbled = good["v(xtx.xnrz.a2)"].copy()
    garbled[len(time) // 3] = np.nan
    flat = np.zeros(len(time))
    for net, wave in [("xtx.xnrz.a2", garbled), ("xtx.xnrz.a2", garbled[:-1]), ("xtx.ckf", flat),
                      ("xtx.ck4s", np.full(len(time), np.inf))]:
        with pytest.raises(ValueError):
            serialiser.margin_figures(time, {**good, f"v({net})": wave}, 1.8)

    # a stage whose data never change
    quiet = {**good, **{f"v({net})": flat for net in serialiser.stage_probes()["settle_42"][2]}}
    with pytest.raises(ValueError):
        serialiser.margin_figures(time, quiet, 1.8)
    with pytest.raises(ValueError):
        serialiser.margin_figures(time[::-1], good, 1.8)


# CAPTURING EDGE
def subcircuits(words_list):
    ports, instances, name = {}, {}, None
    for words in words_list:
        if words and words[0].lower() == ".subckt":
            name = words[1]
            ports[name], instances[name] = words[2:], []
        elif words and words[0].lower() == ".ends":
            name = None
        elif words and name and words[0].lower().startswith("x"):
            instances[name].append(words)
    return ports, instances


def test_input_latches_close_as_ck_falls():
    # Both input pass gates of each cell conduct while ck is high
    for cell in ("latch_mux", "mux_final"):
        gates = []
        for words in joined_lines((serialiser.ROOT / f"build/sch/{cell}.spice").read_text()):
            if words and words[0].lower().startswith("xm") and {words[1], words[3]} & {"d0", "d1"}:
                gates.append((words[2], "nfet" in words[5]))
        assert sorted(gates) == [("ck", True), ("ck", True), ("ckb", False), ("ckb", False)], cell


def test_each_stage_is_probed_on_the_clock_of_the_cells_it_feeds():
    env = {"name": "tt", "process": "tt", "vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    ports, instances = subcircuits(joined_lines(serialiser.serialiser_deck(env)))
    for level in ("spice/ser_nrz.sp", "spice/ser_pam.sp"):
        more_ports, more_instances = subcircuits(joined_lines((serialiser.ROOT / level).read_text()))
        ports.update(more_ports)
        instances.update(more_instances)

    # outer net of every port of the two serialisers, and the port that each top-level input enters
    outer, entry = {}, {}
    for words in instances["serialiser_path"]:
        if words[-1] in ("ser_nrz", "ser_pam"):
            prefix = f"xtx.{words[0].lower()}."
            outer[prefix] = dict(zip(ports[words[-1]], words[1:-1]))
            entry.update({net: (prefix, port) for port, net in outer[prefix].items()})

    for name, (clock, _, nets) in serialiser.stage_probes().items():
        for net in nets:
            prefix, inner = entry[net] if net in entry else (net[:9], net[9:])
            cells = {"xtx.xnrz.": "ser_nrz", "xtx.xpam.": "ser_pam"}[prefix]
            fed = [words for words in instances[cells]
                   if words[-1] in ("latch_mux", "mux_final") and inner in words[1:3]]
            assert fed, f"{name}: {net} feeds no latch"
            for words in fed:
                assert f"xtx.{outer[prefix][words[3]]}" == clock, f"{name}: {net}"
                assert f"xtx.{outer[prefix][words[4]]}" == clock + "b", f"{name}: {net}"
