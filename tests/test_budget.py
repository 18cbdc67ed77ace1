import pytest

from mobstak import budget

NETLIST = """* inverter
.subckt inv a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
+ mult=1 m=1
XM2 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ mult=3 m=3
XR1 a y vss sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1
.ends
"""


def test_capacitance_counts_width_length_and_multiplier():
    # pfet 2 x 0.15 once, nfet 1 x 0.15 three times: 0.75 um^2 of gate and 5 um of width
    expected = budget.GATE_CAP * 0.75 + budget.EDGE_CAP * 5
    assert budget.cell_capacitance(NETLIST) == pytest.approx(expected)
    assert budget.cell_capacitance(NETLIST, gates_only=True) == pytest.approx(budget.GATE_CAP * 0.75)


def test_capacitance_ignores_resistors():
    without = NETLIST.replace("XR1 a y vss sky130_fd_pr__res_high_po W=1 L=10 mult=1 m=1\n", "")
    assert budget.cell_capacitance(without) == budget.cell_capacitance(NETLIST)


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        budget.cell_capacitance("* nothing here\n")
    with pytest.raises(ValueError):
        budget.cell_capacitance(NETLIST.replace("W=2", "W=two"))


def test_switching_power_known_answer():
    assert budget.switching_power(1e-12, 1e9, 1.0, 1.8) == pytest.approx(3.24e-3)
    assert budget.switching_power(1e-12, 1e9, 0.5, 1.8) == pytest.approx(1.62e-3)
    with pytest.raises(ValueError):
        budget.switching_power(1e-12, 1e9, 1.5)


def test_dc_swing_known_answer_and_order():
    # 0.9 V across 50 + 50 + 0 + 100 ohm gives 0.45 V, 0.9 V peak to peak
    assert budget.dc_swing(0.9, 50, 50, channel=0) == pytest.approx(0.9)
    weak_up = budget.dc_swing(0.9, 60, 50, channel=0)
    weak_down = budget.dc_swing(0.9, 50, 60, channel=0)
    assert weak_up == pytest.approx(weak_down)
    assert weak_up < 0.9
    with pytest.raises(ValueError):
        budget.dc_swing(0.9, -1, 50)


def test_stack_power_known_answer():
    power, current = budget.stack_power(vdd=1.8, leg=50, load_current=1.5e-3)
    assert current == pytest.approx(0.9 / (200 + budget.CHANNEL_SERIES))
    assert power == pytest.approx(1.8 * (current + 1.5e-3))


def test_budget_needs_every_cell():
    with pytest.raises(ValueError):
        budget.budget({"latch_mux": NETLIST})


def test_pre_driver_counts_match_the_driver():
    cells = [line.split()[-1] for line in (budget.ROOT / "spice/driver.sp").read_text().splitlines()
             if line.startswith("xpd_")]
    counts = {cell: count for _, cell, count, _, _ in budget.BLOCKS if cell.startswith("predrv")}
    assert counts == {"predrv_p": cells.count("predrv_p"), "predrv_n": cells.count("predrv_n")}
