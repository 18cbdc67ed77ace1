import re

import numpy as np

import pytest

from mobstak import lanebench, legs, measure, prbs, sim


def test_code_nets_put_bit_zero_first():
    nets = lanebench.code_nets()
    assert len(nets) == 6 * 4 + 3
    assert nets[0:4] == ["vdd", "vdd", "vdd", "vss"]  # nrz_up code 7
    assert nets[4:8] == ["vss", "vdd", "vdd", "vss"]  # nrz_dn code 6
    assert nets[24:27] == ["vss", "vss", "vdd"]  # midpoint code 4


def reset_values(vdd):
    values = {}
    for line in lanebench.reset_state(vdd):
        assert line.startswith(".ic ")
        for node, value in re.findall(r"v\(([^)]*)\)=(\S+)", line):
            values[node] = float(value)
    return values


def test_reset_state_is_nrz_zero_and_pam4_minus_three():
    values = reset_values(1.8)
    assert values["xtx.xnrz.xq0.a"] == 0 and values["xtx.xnrz.xq0.an"] == 1.8
    assert values["xtx.xnrz.xfd.c"] == 0 and values["xtx.xnrz.xfdb.c"] == 1.8
    assert values["xtx.xpam.xf_h0.a"] == 1.8 and values["xtx.xpam.xf_h3.a"] == 0
    assert values["xtx.xpam.xh1_s1.b"] == 1.8 and values["xtx.xpam.xh1_s2.bn"] == 1.8
    assert values["xtx.xpam.xqm3.cn"] == 1.8 and values["xtx.xpam.xql3.c"] == 0

    # every latch of the tree, six nodes each
    latches = 4 + 2 + 2 + 8 + 6 * 3
    assert len(values) == 6 * latches
    assert all(value in (0, 1.8) for value in values.values())


def legs_at(ohms):
    table = {}
    for leg in legs.LEGS:
        for code in range(16):
            table[leg, code] = ohms.get(leg, 50.0)
    return table


def test_dc_levels_of_matched_legs():
    env = {"vdd": 1.8}
    nrz, pam = legs.dc_levels(legs_at({}), env, 0, lanebench.IMPEDANCE_CODES)
    assert nrz == pytest.approx([-450, 450])
    assert pam == pytest.approx([-450, -150, 150, 450])

    # series resistance of the channel lowers every level in proportion
    nrz, pam = legs.dc_levels(legs_at({}), env, 100, lanebench.IMPEDANCE_CODES)
    assert nrz == pytest.approx([-300, 300])
    assert pam[2] == pytest.approx(100)


def test_dc_levels_follow_each_leg():
    env = {"vdd": 1.8}
    _, low = legs.dc_levels(legs_at({"hsd_up": 100.0}), env, 0, lanebench.IMPEDANCE_CODES)
    _, high = legs.dc_levels(legs_at({"lsd_snk": 100.0}), env, 0, lanebench.IMPEDANCE_CODES)
    assert low[3] == pytest.approx(900 * 100 / 250)
    assert low[2] == pytest.approx(150)
    assert high[2] == pytest.approx(300 * 100 / 250)
    assert high[3] == pytest.approx(450)


def fake_log(monkeypatch, tmp_path, lines):
    def run(deck):
        deck.with_suffix(".log").write_text("\n".join(lines) + "\n")
        return 0.0
    monkeypatch.setattr(legs, "run_ngspice", run)
    return {"name": "tt", "vdd": 1.8, "header": "h", "netlist": "n", "folder": tmp_path}


def test_leg_resistance_reads_every_leg(monkeypatch, tmp_path):
    lines = []
    for leg, (_, _, rail, share) in legs.LEGS.items():
        for code in range(16):
            ohms = 70 - code
            lines.append(f"leg {leg} {code} {-abs(rail - share) * 1.8 / ohms:.9e}")
    table = legs.leg_resistance(fake_log(monkeypatch, tmp_path, lines))
    assert table["nrz_up", 0] == pytest.approx(70)
    assert table["lsd_snk", 15] == pytest.approx(55)
    assert table["hsd_dn", 7] == pytest.approx(63)


def test_leg_resistance_fails_on_a_short_log(monkeypatch, tmp_path):
    lines = [f"leg nrz_up {code} -1e-3" for code in range(16)]
    with pytest.raises(SystemExit):
        legs.leg_resistance(fake_log(monkeypatch, tmp_path, lines))


def test_leg_resistance_fails_on_a_garbled_value(monkeypatch, tmp_path):
    lines = [f"leg nrz_up {code} nan-ish" for code in range(16)]
    with pytest.raises((SystemExit, ValueError)):
        legs.leg_resistance(fake_log(monkeypatch, tmp_path, lines))


def test_reset_state_names_instances_of_the_serialisers():
    instances = set()
    for level, prefix in (("spice/ser_nrz.sp", "xtx.xnrz."), ("spice/ser_pam.sp", "xtx.xpam.")):
        for line in (lanebench.ROOT / level).read_text().splitlines():
            if line.startswith("x"):
                instances.add(prefix + line.split()[0])
    named = {node.rsplit(".", 1)[0] for node in reset_values(1.8)}
    assert named <= instances
    latch_cells = {name for name in instances if not name.split(".")[-1].startswith("xoh")}
    assert named == latch_cells


@pytest.mark.parametrize("message", [
    "Warning : IC on non-existent node - xtx.xnrz.xq9.a, ignored",
    "Instance: a.xlogic.alogic   Message: d_cosim failed to load simulation binary "
    "/work/lane/build/logic/tx_logic_cosim.so.",
])
def test_warnings_that_drop_part_of_the_deck_fail(tmp_path, monkeypatch, message):
    class Result:
        returncode = 0
        stdout = message + "\n"
        stderr = ""
    monkeypatch.setattr(sim.subprocess, "run", lambda *args, **kwargs: Result())
    deck = tmp_path / "lane.sp"
    deck.write_text("* deck\n")
    with pytest.raises(SystemExit):
        sim.run_ngspice(deck)


# START STATE

def test_final_lines_follow_the_reset_table():
    levels = lanebench.final_line_levels(1.8)
    assert levels == {"d": 0, "db": 1.8, "h3": 0, "h2": 0, "h1": 0, "h0": 1.8, "s1": 1.8, "s2": 0}
    assert set(levels) == {"d", "db"} | set(lanebench.RESET_LINES)


def test_partial_transmitters_split_the_instances():
    analog = lanebench.partial_tx(lambda instance: instance not in lanebench.DIGITAL_PART, "tx_analog",
                                  ["vreset_d d vss 0"])
    digital = lanebench.partial_tx(lambda instance: instance in lanebench.DIGITAL_PART, "tx_digital")
    instances = lambda text: {line.split()[0] for line in text.splitlines() if line.startswith("x")}

    assert analog.startswith(".subckt tx_analog vdd vss ck_p ck_n")
    assert analog.rstrip().endswith(".ends tx_analog") and "vreset_d d vss 0" in analog
    assert instances(analog) == {"xdriver", "xregulators", "xdecap"}
    assert instances(digital) == set(lanebench.DIGITAL_PART)
    assert "cw_txn_p" in analog and "cw_txn_p" not in digital

    # continuation lines stay with their card
    assert "+ ck4s ck4sb ck2s ck2sb ckf ckfb h3 h2 h1 h0 s1 s2 vdd vss ser_pam" in digital
    assert "+ vdd vm vr1 vr2 vss txn_p txn_n txp_p txp_n driver" in analog
    assert "ser_pam" not in analog and "txp_n driver" not in digital


def test_partial_transmitter_fails_without_the_serialisers(monkeypatch, tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/tx.sp").write_text(".subckt mobstak_tx vdd vss\nxdecap vdd vss decap\n.ends mobstak_tx\n")
    monkeypatch.setattr(lanebench, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        lanebench.partial_tx(lambda instance: instance in lanebench.DIGITAL_PART, "tx_digital")
    (tmp_path / "spice/tx.sp").write_text("* no subcircuit\n")
    with pytest.raises(SystemExit):
        lanebench.partial_tx(lambda instance: True, "tx_analog")


def test_node_voltages_skip_currents_and_device_nodes():
    plot = {"time": np.array([0.0, 1e-9]), "v(xtx.vm)": np.array([0.9, 0.91]), "i(vsupply)": np.array([-1.0, -2.0]),
            "v(m.xtx.xq0.xm1.msky130_fd_pr__nfet_01v8#body)": np.array([0.0, 0.0])}
    assert lanebench.node_voltages(plot) == {"xtx.vm": 0.9}
    assert lanebench.node_voltages(plot, final=True) == {"xtx.vm": 0.91}


def test_initial_conditions_cover_every_node():
    state = {f"n{k}": k / 10 for k in range(13)}
    lines = lanebench.initial_conditions(state)
    assert len(lines) == 3 and all(line.startswith(".ic ") for line in lines)
    values = {node: float(value) for line in lines for node, value in re.findall(r"v\(([^)]*)\)=(\S+)", line)}
    assert values == state


def test_operating_point_cpu_from_the_statistics():
    log = "Total analysis time (seconds) = 212.5\nTransient analysis time = 200.25\nTransient iterations = 3\n"
    assert lanebench.operating_point_cpu(log) == pytest.approx(12.25)
    with pytest.raises(ValueError):
        lanebench.operating_point_cpu("Total analysis time (seconds) = 212.5\n")


def test_transient_counts_from_the_statistics():
    log = ("Total iterations = 41864\nTransient iterations = 41000\nTransient timepoints = 10534\n"
           "Accepted timepoints = 8507\nRejected timepoints = 2027\n")
    assert lanebench.transient_counts(log) == {"iterations": 41000, "time_points": 8507, "rejected_points": 2027}
    with pytest.raises(ValueError, match="rejected timepoints"):
        lanebench.transient_counts("Transient iterations = 41000\nAccepted timepoints = 8507\n")
    with pytest.raises(ValueError):
        lanebench.transient_counts("Transient iterations = many\nAccepted timepoints = 8507\nRejected timepoints = 1\n")
    with pytest.raises(ValueError):
        lanebench.transient_counts("")
    none_rejected = log.replace("Rejected timepoints = 2027", "Rejected timepoints = 0")
    assert lanebench.transient_counts(none_rejected)["rejected_points"] == 0
    with pytest.raises(ValueError):
        lanebench.transient_counts(log.replace("Accepted timepoints = 8507", "Accepted timepoints = 0"))


LANE_STATE = {"xtx.vm": 0.9, "vdd": 1.799, "rxn_p": 1.12, "rxn_n": 1.56, "rxp_p": 0.68, "rxp_n": 0.23}


def test_lane_deck_starts_from_the_state():
    env = {"name": "tt", "process": "tt", "vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    deck = lanebench.lane_deck(env, 80e-9, LANE_STATE, {"lpkg_vdd": 0.02, "lpkg_vss": 0.021})
    assert deck.startswith("* mobstak lane at tt\n")
    assert ".ic v(rxn_n)=1.56 v(rxn_p)=1.12 v(rxp_n)=0.23 v(rxp_p)=0.68 v(vdd)=1.799 v(xtx.vm)=0.9" in deck
    assert "lpkg_vdd vdd_pkg vdd 1n ic=0.02\n" in deck and "lpkg_vss vss_pkg 0 1n ic=0.021\n" in deck
    assert re.search(r"^\.tran \S+ 8\.0000e-08 0 \S+ uic$", deck, re.M)


def test_lane_deck_starts_the_channels_at_their_line_currents():
    env = {"name": "tt", "process": "tt", "vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    deck = lanebench.lane_deck(env, 80e-9, LANE_STATE, {"lpkg_vdd": 0.02, "lpkg_vss": 0.021})
    assert "xchannel_nrz txn_p txn_n rxn_p rxn_n channel idc_p=-0.0044 idc_n=0.0044\n" in deck
    assert "xchannel_pam txp_p txp_n rxp_p rxp_n channel idc_p=0.0045 idc_n=-0.0045\n" in deck
    assert "released=1" in deck


# FIGURES

START = lanebench.PREAMBLE_UI * lanebench.UI
STOP = START + lanebench.COMPARED * lanebench.UI


def grid(offset, step=5e-12, first=START - 4e-9, last=STOP + 3e-9):
    # Uniform samples placed offset steps off the round instants, so no edge or window end falls on a sample
    return first + (np.arange(int((last - first) / step)) + offset) * step


def toggles(time, crossings, high=1.8, rise=20e-12):
    # Alternating linear ramps from zero whose midpoints fall on the given crossings
    volts = np.zeros(len(time))
    for index, crossing in enumerate(crossings):
        ramp = np.clip((time - crossing) / rise + 0.5, 0, 1)
        volts += (ramp if index % 2 == 0 else -ramp) * high
    return volts


def sent_waveform(reference, latency, levels, ui=lanebench.UI):
    # UI k from START carries reference[latency + k] and is entered by a 0.2 UI linear edge
    time, volts = [], []
    previous = None
    for k in range(-4, lanebench.COMPARED + 4):
        value = levels[reference[(latency + k) % len(reference)]]
        edge = START + k * ui
        time += [edge, edge + 0.2 * ui]
        volts += [value if previous is None else previous, value]
        previous = value
    return np.array(time), np.array(volts)


def test_eye_figures_of_ideal_far_ends():
    nrz_levels = {0: -0.45, 1: 0.45}
    pam_levels = {-3: -0.45, -1: -0.15, 1: 0.15, 3: 0.45}
    time, nrz = sent_waveform(prbs.prbs7_bits(127), 5, nrz_levels)
    pam_time, pam = sent_waveform(prbs.prbs7_pam4_levels(127), 40, pam_levels)
    assert np.array_equal(time, pam_time)

    figures = lanebench.eye_figures(time, nrz, pam, START, 5, 40)
    assert figures["nrz_eye_height_mv"] == pytest.approx(900, abs=1e-6)
    assert figures["pam4_eye_height_mv"] == pytest.approx(300, abs=1e-6)
    assert figures["rlm"] == pytest.approx(1.0, abs=1e-9)
    assert 0.5 < figures["nrz_eye_width_ui"] <= 1 and 0.5 < figures["pam4_eye_width_ui"] <= 1

    # the symbols compared must be the ones sent, so a latency off by one closes both eyes
    wrong = lanebench.eye_figures(time, nrz, pam, START, 6, 41)
    assert wrong["nrz_eye_height_mv"] < 0 and wrong["pam4_eye_height_mv"] < 0


def test_linear_isi_rlm_of_a_lossy_far_end():
    # A post-cursor of a tenth on ideal levels: the measured means keep the PRBS7 pattern's own share of the ISI,
    # and so does the linear fit, where the DC levels are exact.
    symbols = prbs.prbs7_pam4_levels(127).astype(float)
    lossy = dict(enumerate(0.15 * (symbols + 0.1 * np.roll(symbols, 1))))
    time, nrz = sent_waveform(prbs.prbs7_bits(127), 5, {0: -0.45, 1: 0.45})
    pam_time, pam = sent_waveform(np.arange(127), 40, lossy)
    assert np.array_equal(time, pam_time)
    figures = lanebench.eye_figures(time, nrz, pam, START, 5, 40)
    previous = np.roll(symbols, 1)
    means = [0.15 * (level + 0.1 * previous[symbols == level].mean()) for level in (-3, -1, 1, 3)]
    assert figures["rlm"] == pytest.approx(measure.rlm(means), abs=1e-9)
    assert figures["rlm"] < 0.995
    assert figures["rlm_linear_isi"] == pytest.approx(figures["rlm"], abs=1e-9)

    # a level out of line is left out of the fit
    bent = dict(enumerate(0.15 * symbols + 0.006 * (symbols == 1)))
    figures = lanebench.eye_figures(time, nrz, sent_waveform(np.arange(127), 40, bent)[1], START, 5, 40)
    assert figures["rlm"] == pytest.approx(2 - (0.156 - 0) / 0.15, abs=1e-9)
    assert figures["rlm_linear_isi"] > 0.99


# DC PART OF THE RLM SPLIT

def test_dc_rlm_of_matched_legs_and_exact_rails():
    legs_50 = {"hsd_up": 50, "hsd_dn": 50, "lsd_src": 50, "lsd_snk": 50}
    assert lanebench.dc_rlm(legs_50, 0.9, 0.6, 0.3, series=100) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("hsd, lsd, expected", [(55, 45, 17 / 19), (45, 55, 19 / 21)])
def test_dc_rlm_of_split_legs(hsd, lsd, expected):
    # HSD legs 10% off one way and LSD legs the other, into 100 ohm, as the RLM tests of the level means
    resistance = {"hsd_up": hsd, "hsd_dn": hsd, "lsd_src": lsd, "lsd_snk": lsd}
    assert lanebench.dc_rlm(resistance, 0.9, 0.6, 0.3, series=100) == pytest.approx(expected, abs=1e-12)


def test_dc_rlm_follows_the_inner_rails():
    legs_50 = {"hsd_up": 50, "hsd_dn": 50, "lsd_src": 50, "lsd_snk": 50}
    assert lanebench.dc_rlm(legs_50, 0.9, 0.597, 0.3, series=100) == pytest.approx(0.99, abs=1e-12)
    assert lanebench.dc_rlm(legs_50, 0.9, 0.603, 0.3, series=100) == pytest.approx(0.99, abs=1e-12)
    with pytest.raises(ValueError):
        lanebench.dc_rlm(legs_50, 0.9, 0.3, 0.3, series=100)
    with pytest.raises(ValueError):
        lanebench.dc_rlm({**legs_50, "lsd_snk": float("nan")}, 0.9, 0.6, 0.3, series=100)


def test_rlm_split_reads_the_codes_and_the_rails_against_the_die_vss():
    time = grid(0.3, step=50e-12)
    die_vss = 0.02 * np.sin(2 * np.pi * time / 5e-9)
    data = {"v(vss)": die_vss, "v(xtx.vm)": die_vss + 0.9, "v(xtx.vr1)": die_vss + 0.597,
            "v(xtx.vr2)": die_vss + 0.3}
    table = {(leg, code): 50 + code for leg in legs.LEGS for code in range(16)}
    codes = {"hsd_up": 1, "hsd_dn": 3, "lsd_src": 0, "lsd_snk": 0, "nrz_up": 9, "nrz_dn": 9}
    figures = lanebench.rlm_split_figures(time, data, START, table, codes)
    assert figures["hsd_leg_error_pct"] == pytest.approx(4, abs=1e-9)
    assert figures["lsd_leg_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["inner_rail_error_pct"] == pytest.approx(-1, abs=1e-9)
    series = lanebench.TERMINATION_OHM + legs.CHANNEL_DC_OHM
    ratio = 0.99 * (104 + series) / (100 + series)
    assert figures["rlm_dc"] == pytest.approx(2 - ratio, abs=1e-9)
    with pytest.raises(KeyError):
        lanebench.rlm_split_figures(time, {key: data[key] for key in data if key != "v(xtx.vr2)"}, START, table,
                                    codes)


# MODEL AGREEMENT

def test_model_agreement_is_a_share_of_the_transistor_eye():
    # NRZ 10% low and PAM4 20% high, which the model's own eyes would put at 11.1 and 16.7%
    assert lanebench.model_eye_error_pct(360, 120, 400, 100) == pytest.approx(20, abs=1e-9)

    # NRZ 30% high and PAM4 10% low, which the model's own eyes would put at 23.1 and 11.1%
    assert lanebench.model_eye_error_pct(260, 135, 200, 150) == pytest.approx(30, abs=1e-9)

    # a closed model eye is a large error, not a failure
    assert lanebench.model_eye_error_pct(-20, 150, 200, 150) == pytest.approx(110, abs=1e-9)


@pytest.mark.parametrize("heights", [
    (360, 120, 0, 100),
    (360, 120, 400, -5),
    (np.nan, 120, 400, 100),
    (360, 120, 400, np.inf),
])
def test_model_agreement_fails_without_open_finite_eyes(heights):
    with pytest.raises(ValueError):
        lanebench.model_eye_error_pct(*heights)


# ENERGY

@pytest.mark.parametrize("offset", [0, 0.3, 0.71])
def test_energy_counts_three_bits_per_ui(offset):
    time = grid(offset, step=50e-12)
    board_vdd = np.full(len(time), 1.8)

    # 18 mW delivers 9 pJ in one UI, shared by its one NRZ and two PAM4 bits
    constant = np.full(len(time), -10e-3)
    assert lanebench.energy_pj_per_bit(time, board_vdd, constant, START) == pytest.approx(3.0, abs=1e-9)
    assert lanebench.energy_pj_per_bit(time, board_vdd, -constant, START) == pytest.approx(-3.0, abs=1e-9)

    # 5 mA at the window's start to 15 mA at its end, which averages 10 mA only over the compared window
    ramp = -(5e-3 + 10e-3 * (time - START) / (STOP - START))
    assert lanebench.energy_pj_per_bit(time, board_vdd, ramp, START) == pytest.approx(3.0, abs=1e-9)


def test_energy_fails_on_bad_waveforms():
    time = grid(0, step=50e-12)
    board_vdd = np.full(len(time), 1.8)
    amps = np.full(len(time), -10e-3)
    garbled = amps.copy()
    garbled[len(time) // 2] = np.nan
    for args in [(time, board_vdd, amps[:-1]), (time, board_vdd, garbled), (np.array([]), np.array([]), np.array([])),
                 (time[:len(time) // 2], board_vdd[:len(time) // 2], amps[:len(time) // 2])]:
        with pytest.raises(ValueError):
            lanebench.energy_pj_per_bit(*args, START)


def test_supply_figures_are_taken_against_the_die_vss():
    time = grid(0.4, step=50e-12)
    share = (time - START) / (STOP - START)
    die_vss = 0.03 * np.sin(2 * np.pi * time / 7e-9)
    data = {
        "v(vss)": die_vss,
        "v(xtx.vm)": die_vss + 0.9 - 0.005 + 0.01 * share,
        "v(xtx.vr1)": die_vss + 0.6,
        "v(xtx.vr2)": die_vss + 0.3 + 0.004 * share,
        "v(vdd)": die_vss + 1.75 + 0.02 * share,
        "v(vdd_board)": np.full(len(time), 1.8),
        "i(vsupply)": np.full(len(time), -10e-3),
    }
    figures = lanebench.supply_figures(time, data, START, 1.8)
    assert figures["vm_ripple_mvpp"] == pytest.approx(10, abs=1e-9)
    assert figures["source_ripple_mvpp"] == pytest.approx(0, abs=1e-9)
    assert figures["sink_ripple_mvpp"] == pytest.approx(4, abs=1e-9)
    assert figures["vm_offset_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["die_supply_ripple_mvpp"] == pytest.approx(20, abs=1e-9)
    assert figures["energy_pj_per_bit"] == pytest.approx(3.0, abs=1e-9)


# SETTLING

def stage_clock(time, period, first=START - 4e-9, last=STOP + 3e-9):
    # Rises a quarter period into each cycle and falls three quarters in
    cycles = np.arange(int(first / period), int(last / period) + 1) * period
    return toggles(time, np.sort(np.concatenate([cycles + 0.25 * period, cycles + 0.75 * period])))


def stage_data(time, period, phase, first=START - 4e-9, last=STOP + 3e-9):
    # Changes once a cycle, phase periods into it
    return toggles(time, np.arange(int(first / period), int(last / period) + 1) * period + phase * period)


@pytest.mark.parametrize("offset", [0, 0.26, 0.61])
def test_stage_margin_is_taken_on_the_falling_edge(offset):
    time = grid(offset)
    clock = stage_clock(time, 1e-9)
    early = stage_data(time, 1e-9, 0.1)  # 65% before each falling edge, 15% before each rising edge

    # a change 0.25 ns before a falling edge, after a change before the window that the window must drop
    late = toggles(time, [START - 0.3e-9, START + 16.5e-9])

    assert lanebench.stage_margin_pct(time, clock, [early], 1e-9, START, 0.9) == pytest.approx(65, abs=1e-6)
    for signals in ([early, late], [late, early]):
        assert lanebench.stage_margin_pct(time, clock, signals, 1e-9, START, 0.9) == pytest.approx(25, abs=1e-6)

    # the margin is a share of the stage's own period
    assert lanebench.stage_margin_pct(time, clock, [early], 2e-9, START, 0.9) == pytest.approx(32.5, abs=1e-6)


def test_stage_margin_fails_on_bad_waveforms():
    time = grid(0)
    clock = stage_clock(time, 1e-9)
    data = stage_data(time, 1e-9, 0.1)
    garbled = clock.copy()
    garbled[len(time) // 2] = np.nan
    bad_time = time.copy()
    bad_time[3] = np.nan
    empty = np.array([])
    for time_points, clock_wave, signals in [(time, clock, [data[:-1]]), (time, clock[:-1], [data]),
                                             (time, garbled, [data]), (bad_time, clock, [data]),
                                             (empty, empty, [empty]), (time, clock, [])]:
        with pytest.raises(ValueError):
            lanebench.stage_margin_pct(time_points, clock_wave, signals, 1e-9, START, 0.9)


def stage_plot(time, phases):
    # Every net of a stage changes at its own phase of the stage's clock
    data = {}
    for name, (clock, period, nets) in lanebench.stage_probes().items():
        data[f"v({clock})"] = stage_clock(time, period)
        signal = stage_data(time, period, phases[name])
        data.update({f"v({net})": signal for net in nets})
    return data


def test_settling_figures_of_every_stage():
    time = grid(0.37, step=10e-12)
    data = stage_plot(time, {"settle_84": 0.1, "settle_42": 0.2, "settle_final": 0.3})
    figures = lanebench.settling_figures(time, data, START, 1.8)

    # the rising edges would give 15, 5 and 95%
    assert figures == pytest.approx({"settle_84_pct": 65, "settle_42_pct": 55, "settle_final_pct": 45}, abs=1e-6)

    del data["v(xtx.xnrz.b0b)"]
    with pytest.raises(KeyError):
        lanebench.settling_figures(time, data, START, 1.8)
