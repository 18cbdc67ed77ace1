import re

import pytest

from mobstak import lanebench, legs, sim


def test_code_nets_put_bit_zero_first():
    nets = lanebench.code_nets()
    assert len(nets) == 6 * 4 + 3 + 3
    assert nets[0:4] == ["vdd", "vdd", "vdd", "vss"]  # nrz_up code 7
    assert nets[4:8] == ["vss", "vdd", "vdd", "vss"]  # nrz_dn code 6
    assert nets[24:27] == ["vdd", "vss", "vdd"]  # load-current code 5
    assert nets[27:30] == ["vss", "vss", "vdd"]  # midpoint code 4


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


def test_missing_initial_condition_node_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "Warning : IC on non-existent node - xtx.xnrz.xq9.a, ignored\n"
        stderr = ""
    monkeypatch.setattr(sim.subprocess, "run", lambda *args, **kwargs: Result())
    deck = tmp_path / "lane.sp"
    deck.write_text("* deck\n")
    with pytest.raises(SystemExit):
        sim.run_ngspice(deck)
