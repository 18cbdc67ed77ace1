import pytest

from mobstak import legs

ENV = {"name": "tt", "vdd": 1.8, "header": "h", "netlist": "n"}


# SYNTHETIC LEG LOGS
def leg_current(volts, ohms, bend):
    # current from the pin into the leg for a pin this far above its rail
    return volts / ohms + bend * volts * abs(volts)


def point_log(ohms=50.0, bend=0.0, skip=None, swap=False, step=None):
    step = legs.STEP_V if step is None else step
    lines = []
    for leg, (_, _, rail, share) in legs.LEGS.items():
        for code in range(16):
            offsets = [0.0, step, -step]
            if swap:
                offsets = [0.0, -step, step]
            for index, offset in enumerate(offsets):
                if (leg, code, index) == skip:
                    continue
                volts = (share - rail) * ENV["vdd"] + offset
                lines.append(f"point {leg} {code} {index} {-leg_current(volts, ohms - code, bend):.12e}")
    return "\n".join(lines) + "\n"


def expected(leg, code, ohms, bend):
    _, _, rail, share = legs.LEGS[leg]
    volts = (share - rail) * ENV["vdd"]
    slope = 1 / (ohms - code) + 2 * bend * abs(volts)
    return volts / leg_current(volts, ohms - code, bend), 1 / slope


# SMALL SIGNAL AGAINST V/I
def test_linear_legs_give_equal_resistances():
    table = legs.leg_points(ENV, point_log())
    assert table["nrz_up", 0] == pytest.approx((50.0, 50.0), rel=1e-6)
    assert table["lsd_snk", 15] == pytest.approx((35.0, 35.0), rel=1e-6)
    assert legs.linearity_error_pct(table)[0] == pytest.approx(0, abs=1e-4)


def test_bent_legs_give_their_own_slope():
    # a leg whose conductance grows with its voltage has dV/dI below V/I, on either side of its rail
    table = legs.leg_points(ENV, point_log(bend=0.005))
    for leg in ("nrz_up", "nrz_dn", "hsd_up", "lsd_snk"):
        vi, small = table[leg, 8]
        assert (vi, small) == pytest.approx(expected(leg, 8, 50.0, 0.005), rel=1e-6)
        assert small < vi
    error, leg, code = legs.linearity_error_pct(table)
    worst = max(100 * (1 - small / vi) for (name, number), (vi, small) in table.items() if number in (0, 8, 15))
    assert error == pytest.approx(worst, rel=1e-6)
    assert 5 < error < 20


def test_slope_does_not_depend_on_the_offset_step(monkeypatch):
    table = legs.leg_points(ENV, point_log(bend=0.005))
    monkeypatch.setattr(legs, "STEP_V", 7e-3)
    moved = legs.leg_points(ENV, point_log(bend=0.005, step=7e-3))
    assert moved["hsd_dn", 15] == pytest.approx(table["hsd_dn", 15], rel=1e-6)


def test_swapped_offsets_fail():
    with pytest.raises(ValueError):
        legs.leg_points(ENV, point_log(swap=True))


def test_missing_or_garbled_points_fail():
    with pytest.raises(ValueError):
        legs.leg_points(ENV, point_log(skip=("hsd_up", 8, 2)))
    garbled = point_log().replace("point lsd_src 3 1 ", "point lsd_src 3 1 nan", 1)
    with pytest.raises(ValueError):
        legs.leg_points(ENV, garbled)
    with pytest.raises(ValueError):
        legs.leg_points(ENV, point_log().replace("point nrz_dn 0 0 ", "point nrz_dn 0 0 x", 1))


def test_worst_error_is_found_in_either_order():
    table = {(leg, code): (50.0, 50.0) for leg in legs.LEGS for code in range(16)}
    table["nrz_dn", 8] = (50.0, 49.0)
    table["hsd_up", 15] = (50.0, 52.0)
    assert legs.linearity_error_pct(table) == pytest.approx((4.0, "hsd_up", 15))
    table["nrz_dn", 8] = (50.0, 47.0)
    assert legs.linearity_error_pct(table) == pytest.approx((6.0, "nrz_dn", 8))

    # codes outside 0, 8 and 15 are not judged, and a missing checked code fails
    table["lsd_src", 3] = (50.0, 10.0)
    assert legs.linearity_error_pct(table)[0] == pytest.approx(6.0)
    del table["hsd_dn", 0]
    with pytest.raises(KeyError):
        legs.linearity_error_pct(table)


def test_short_leg_log_stops_the_bench(monkeypatch, tmp_path):
    def run(deck):
        deck.with_suffix(".log").write_text(point_log(skip=("nrz_up", 0, 0)))
        return 0.0
    monkeypatch.setattr(legs, "run_ngspice", run)
    with pytest.raises(SystemExit):
        legs.leg_table(dict(ENV, folder=tmp_path))


# CODES AND GATES
def test_codes_for_50_ohm_pick_the_nearest_code():
    table = {(leg, code): 70.0 - 2 * code for leg in legs.LEGS for code in range(16)}
    table.update({("hsd_dn", code): 80.0 - 2 * code for code in range(16)})
    codes = legs.codes_for_50_ohm(table)
    assert codes["zu"] == 10 and codes["hd"] == 15
    assert set(codes) == {"zu", "zd", "hu", "hd", "ls", "lk"}


def test_gate_nets_follow_group_code_and_polarity():
    nets = legs.gate_nets(["nrz_up_p", "nrz_dn_n", "s2", "s1_src"], {"nrz_up": 5, "nrz_dn": 10, "s2": 3, "s1_src": 2,
                                                                      "s1_snk": 9})
    assert len(nets) == 5 * len(legs.STACK_GROUPS)
    group = {name: nets[5 * index:5 * index + 5] for index, name in enumerate(legs.STACK_GROUPS)}
    assert group["nrz_up_p"] == ["on_p", "on_p", "off_p", "on_p", "off_p"]
    assert group["nrz_dn_n"] == ["on_n", "off_n", "on_n", "off_n", "on_n"]
    assert group["nrz_dn_p"] == ["off_n"] * 5
    assert group["nrz_up_n"] == ["off_p"] * 5
    assert group["s1_src"] == ["on_n", "off_n", "on_n", "off_n", "off_n"]
    assert group["s2"] == ["on_n", "on_n", "on_n", "off_n", "off_n"]
    assert group["s1_snk"] == ["off_n"] * 5


# SYMBOL CURRENTS
def symbol_lines(vm_ma, vr1_ma=None, vr2_ma=None):
    lines = []
    for symbol, vm in vm_ma.items():
        vr1 = 1.5 if vr1_ma is None else vr1_ma[symbol]
        vr2 = vr1 if vr2_ma is None else vr2_ma[symbol]
        # vdd, vm, vr1 and vr2 source currents as ngspice gives them, then both PAM4 pins
        lines.append(f"symbol {symbol} -4.5e-3 {-(vm - vr1) * 1e-3:.9e} {-vr1 * 1e-3:.9e} {vr2 * 1e-3:.9e} 0.7 0.2")
    return "\n".join(lines) + "\n"


def test_symbol_currents_count_the_source_regulator_against_vm():
    currents = legs.read_symbols(symbol_lines({"+3": 1.4, "+1": 1.3, "-1": 1.35, "-3": 1.45}))
    assert currents["+3"]["vm_ma"] == pytest.approx(1.4)
    assert currents["+3"]["vr1_ma"] == pytest.approx(1.5)
    assert currents["+3"]["vr2_ma"] == pytest.approx(1.5)
    assert currents["+3"]["vdd_ma"] == pytest.approx(4.5)
    assert currents["-1"]["level_mv"] == pytest.approx(500)
    assert legs.current_step_ma(currents) == pytest.approx(0.15)


def test_current_step_in_either_order():
    low_first = legs.read_symbols(symbol_lines({"+3": 1.0, "+1": 1.6, "-1": 1.2, "-3": 1.1}))
    high_first = legs.read_symbols(symbol_lines({"+3": 1.6, "+1": 1.0, "-1": 1.2, "-3": 1.1}))
    assert legs.current_step_ma(low_first) == pytest.approx(0.6)
    assert legs.current_step_ma(high_first) == pytest.approx(0.6)


def test_missing_or_garbled_symbol_fails():
    text = symbol_lines({"+3": 1.4, "+1": 1.3, "-1": 1.35, "-3": 1.45})
    with pytest.raises(ValueError):
        legs.read_symbols("\n".join(text.splitlines()[:3]))
    with pytest.raises(ValueError):
        legs.read_symbols(text.replace("-1.500000000e-03", "nan", 1))
    with pytest.raises(ValueError):
        legs.read_symbols(text.replace("0.7", "high", 1))


def test_source_and_sink_steps_per_rail():
    vm = {"+3": 1.4, "+1": 1.4, "-1": 1.4, "-3": 1.4}
    vr1 = {"+3": 1.5, "+1": 1.42, "-1": 1.42, "-3": 1.5}
    currents = legs.read_symbols(symbol_lines(vm, vr1))
    figures = legs.symbol_figures(currents)
    assert figures["vr1_current_p3_ma"] == pytest.approx(1.5)
    assert figures["vr1_current_m1_ma"] == pytest.approx(1.42)
    assert figures["vr1_current_step_ma"] == pytest.approx(0.08)
    assert figures["vr2_current_step_ma"] == pytest.approx(0.08)
    assert figures["vm_current_step_ma"] == pytest.approx(0)
    assert figures["source_sink_current_step_ma"] == pytest.approx(0.08)


def test_source_sink_step_takes_the_worse_rail_in_either_order():
    vm = {"+3": 1.4, "+1": 1.4, "-1": 1.4, "-3": 1.4}
    flat = {"+3": 1.5, "+1": 1.5, "-1": 1.5, "-3": 1.5}
    stepped = {"+3": 1.5, "+1": 1.3, "-1": 1.3, "-3": 1.5}
    sink_worse = legs.symbol_figures(legs.read_symbols(symbol_lines(vm, flat, stepped)))
    source_worse = legs.symbol_figures(legs.read_symbols(symbol_lines(vm, stepped, flat)))
    assert sink_worse["source_sink_current_step_ma"] == pytest.approx(0.2)
    assert source_worse["source_sink_current_step_ma"] == pytest.approx(0.2)
    assert sink_worse["vr1_current_step_ma"] == pytest.approx(0)
    assert source_worse["vr2_current_step_ma"] == pytest.approx(0)


def test_symbol_deck_turns_on_the_load_switch_of_each_symbol():
    deck = legs.symbol_deck(dict(ENV, folder=None), {"zu": 7, "zd": 7, "hu": 7, "hd": 6, "ls": 7, "lk": 7})
    stacks = [index for index, line in enumerate(deck) if line.startswith("xy")]
    assert len(stacks) == 4
    s1_src = 5 * legs.STACK_GROUPS.index("s1_src")
    s1_snk = 5 * legs.STACK_GROUPS.index("s1_snk")
    s2 = 5 * legs.STACK_GROUPS.index("s2")
    for index, outer in zip(stacks, (True, False, False, True)):
        gates = deck[index + 1].split()[1:-1]
        assert (gates[s1_src] == "on_n") == outer
        assert (gates[s1_snk] == "on_n") == outer
        assert (gates[s2] == "on_n") != outer


def test_symbol_deck_load_switches_follow_the_leg_codes():
    codes = {"zu": 7, "zd": 7, "hu": 7, "hd": 6, "ls": 5, "lk": 12}
    deck = legs.symbol_deck(dict(ENV, folder=None), codes)
    stacks = [index for index, line in enumerate(deck) if line.startswith("xy")]
    outer = deck[stacks[0] + 1].split()[1:-1]
    inner = deck[stacks[1] + 1].split()[1:-1]

    def code(gates, group):
        start = 5 * legs.STACK_GROUPS.index(group)
        assert gates[start] == "on_n"
        return sum(1 << bit for bit in range(4) if gates[start + 1 + bit] == "on_n")
    assert code(outer, "s1_src") == 5 and code(outer, "s1_snk") == 12
    assert code(inner, "s2") == 6


def test_symbol_deck_loads_the_pins_with_the_far_end_and_the_channel():
    deck = legs.symbol_deck(dict(ENV, folder=None), {"zu": 7, "zd": 7, "hu": 7, "hd": 6, "ls": 7, "lk": 7})
    loads = [line.split() for line in deck if line.startswith(("rtn_", "rtp_"))]
    assert len(loads) == 8
    assert all(float(words[3]) == pytest.approx(104.82) for words in loads)
