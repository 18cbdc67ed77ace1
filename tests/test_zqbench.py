import numpy as np
import pytest

from mobstak import legs, zqbench

VDD = 1.8


# REGISTER READ-BACK
def waveforms(registers, done_at, stop, step=0.1e-9):
    """Register port waveforms with the address counting as the bench sources count it."""
    time = np.arange(0, stop, step)
    address = np.floor(time / zqbench.SLOT).astype(int) % 16
    byte = np.array([registers.get(int(a), 0) for a in address])
    data = {f"rdata{k}": VDD * (byte >> k & 1) for k in range(8)}
    data["done"] = VDD * (time >= done_at)
    return time, data


def calibrated_registers():
    registers = {3 + index: code for index, code in enumerate([7, 6, 9, 10, 0, 15])}
    registers[10] = 0b00001  # done
    registers[11] = 0b100001  # nrz_up and lsd_snk ended at a code end
    return registers


def test_register_bytes_are_read_after_done():
    registers = calibrated_registers()
    time, data = waveforms(registers, done_at=1.0e-6, stop=1.6e-6)
    read, start = zqbench.read_registers(time, data, VDD)
    assert start == pytest.approx(1.0e-6, abs=0.2e-9)
    assert all(read[address] == registers.get(address, 0) for address in range(16))

    codes, status = zqbench.decode_registers(read)
    assert codes == {"nrz_up": 7, "nrz_dn": 6, "hsd_up": 9, "hsd_dn": 10, "lsd_src": 0, "lsd_snk": 15}
    assert status["done"] == 1 and status["busy"] == 0 and status["timeout"] == 0
    assert status["end_nrz_up"] == 1 and status["end_lsd_snk"] == 1 and status["end_hsd_up"] == 0


def test_bytes_read_before_done_are_ignored():
    before = {address: 0xA5 for address in range(16)}
    after = calibrated_registers()
    time, data_before = waveforms(before, done_at=1.0e-6, stop=1.6e-6)
    _, data_after = waveforms(after, done_at=1.0e-6, stop=1.6e-6)
    late = time >= 1.0e-6
    data = {name: np.where(late, data_after[name], data_before[name]) for name in data_after}
    read, _ = zqbench.read_registers(time, data, VDD)
    assert read[3] == 7 and read[8] == 15


@pytest.mark.parametrize("done_at", [1.0e-6, 1.0e-6 + 5e-9, 1.0e-6 + 13e-9, 1.0e-6 + 200e-9])
def test_read_is_the_same_wherever_done_falls_in_the_address_cycle(done_at):
    registers = calibrated_registers()
    time, data = waveforms(registers, done_at=done_at, stop=1.8e-6)
    read, _ = zqbench.read_registers(time, data, VDD)
    assert read[4] == 6 and read[11] == 0b100001


def test_a_run_without_done_or_cut_short_fails():
    registers = calibrated_registers()
    time, data = waveforms(registers, done_at=2.0e-6, stop=1.6e-6)
    with pytest.raises(ValueError, match="done never rose"):
        zqbench.read_registers(time, data, VDD)

    time, data = waveforms(registers, done_at=1.5e-6, stop=1.6e-6)
    with pytest.raises(ValueError, match="stopped before"):
        zqbench.read_registers(time, data, VDD)

    time, data = waveforms(registers, done_at=1.0e-6, stop=1.6e-6)
    del data["rdata5"]
    with pytest.raises(ValueError, match="rdata5"):
        zqbench.read_registers(time, data, VDD)


def test_a_register_bit_between_levels_fails():
    registers = calibrated_registers()
    time, data = waveforms(registers, done_at=1.0e-6, stop=1.6e-6)
    data["rdata2"] = np.full_like(time, VDD / 2)
    with pytest.raises(ValueError, match="between levels"):
        zqbench.read_registers(time, data, VDD)


# POWER SEQUENCE
def power_waveforms(wake_at, strobes, fall_at, stop, step=0.1e-9):
    """zq_en high from wake_at to fall_at, and a 20 ns strobe at each time in strobes."""
    time = np.arange(0, stop, step)
    zq_en = VDD * ((time >= wake_at) & (time < fall_at))
    strobe = np.zeros_like(time)
    for start in strobes:
        strobe[(time >= start) & (time < start + 20e-9)] = VDD
    return time, {"zq_en": zq_en, "strobe": strobe}


def test_wake_is_timed_from_zq_en_to_the_first_strobe():
    time, data = power_waveforms(1.0e-6, [3.048e-6, 3.2e-6], 5.0e-6, 6.0e-6)
    wake, powered = zqbench.power_sequence(time, data, VDD)
    assert wake == pytest.approx(2.048e-6, abs=0.2e-9)
    assert not powered

    time, data = power_waveforms(0.5e-6, [1.5e-6], 2.0e-6, 2.5e-6, step=0.7e-9)
    wake, _ = zqbench.power_sequence(time, data, VDD)
    assert wake == pytest.approx(1.0e-6, abs=1.4e-9)


def test_zq_en_high_at_the_end_is_reported():
    time, data = power_waveforms(1.0e-6, [1.5e-6], 9.0e-6, 2.0e-6)
    _, powered = zqbench.power_sequence(time, data, VDD)
    assert powered


def test_a_strobe_without_power_fails():
    time, data = power_waveforms(1.0e-6, [0.5e-6, 1.5e-6], 5.0e-6, 6.0e-6)
    with pytest.raises(ValueError, match="before zq_en rose"):
        zqbench.power_sequence(time, data, VDD)

    time, data = power_waveforms(1.0e-6, [1.5e-6], 1.2e-6, 2.0e-6)
    with pytest.raises(ValueError, match="fell before"):
        zqbench.power_sequence(time, data, VDD)

    time, data = power_waveforms(1.0e-6, [], 5.0e-6, 6.0e-6)
    with pytest.raises(ValueError, match="never strobed"):
        zqbench.power_sequence(time, data, VDD)

    time, data = power_waveforms(7.0e-6, [1.5e-6], 9.0e-6, 6.0e-6)
    with pytest.raises(ValueError, match="never rose"):
        zqbench.power_sequence(time, data, VDD)

    del data["zq_en"]
    with pytest.raises(ValueError, match="zq_en"):
        zqbench.power_sequence(time, data, VDD)


# IMPEDANCE
def impedance_log(ohms):
    return "\n".join(f"z {group} {value:.6g}" for group, value in ohms.items()) + "\n"


def all_groups(value):
    return {group: value for pins in zqbench.INSTANCES for group in pins.values()}


def test_every_level_of_every_pin_is_measured():
    groups = all_groups(50.0)
    assert len(groups) == 12
    assert set(groups) == {f"{leg}_{side}" for leg in zqbench.LEG_ORDER for side in "pn"}


def test_worst_error_picks_the_largest_either_way():
    table = all_groups(50.0)
    table["hsd_up_p"] = 45.0   # -10%
    table["lsd_snk_n"] = 54.0  # +8%
    assert zqbench.worst_error_pct(table) == pytest.approx(-10.0)

    table["hsd_up_p"] = 54.0
    table["lsd_snk_n"] = 45.0
    assert zqbench.worst_error_pct(table) == pytest.approx(-10.0)

    table["lsd_snk_n"] = 50.0
    assert zqbench.worst_error_pct(table) == pytest.approx(8.0)
    assert zqbench.worst_error_pct(all_groups(100.0)) == pytest.approx(100.0)


def test_impedance_log_is_read_and_a_missing_level_fails():
    table = all_groups(50.0)
    table["nrz_dn_n"] = 47.5
    read = zqbench.read_impedances("noise line\n" + impedance_log(table))
    assert read["nrz_dn_n"] == pytest.approx(47.5)

    del table["lsd_src_p"]
    with pytest.raises(ValueError, match="lsd_src_p"):
        zqbench.read_impedances(impedance_log(table))
    with pytest.raises(ValueError):
        zqbench.worst_error_pct({})


def test_gates_follow_the_code_of_their_own_leg_only():
    codes = {"nrz_up": 5, "nrz_dn": 10, "hsd_up": 1, "hsd_dn": 2, "lsd_src": 3, "lsd_snk": 4}
    nets = zqbench.gate_nets(codes, {"nrz_up_p", "hsd_dn_n"})
    groups = zqbench.STACK_GROUPS
    assert len(nets) == 5 * len(groups)
    nrz_up_p = nets[5 * groups.index("nrz_up_p"):][:5]
    assert nrz_up_p == ["vss", "vss", "vdd", "vss", "vdd"]  # PMOS: base and bits 0 and 2 low
    hsd_dn_n = nets[5 * groups.index("hsd_dn_n"):][:5]
    assert hsd_dn_n == ["vdd", "vss", "vdd", "vss", "vss"]  # NMOS: base and bit 1 high
    nrz_dn_p = nets[5 * groups.index("nrz_dn_p"):][:5]
    assert nrz_dn_p == ["vdd" if "nrz_dn" in legs.PMOS_GROUPS else "vss"] * 5
    s2 = nets[5 * groups.index("s2"):][:5]
    assert s2 == ["vss"] * 5


def test_small_signal_and_large_signal_lines_are_kept_apart():
    small = all_groups(50.0)
    large = all_groups(52.0)
    text = impedance_log(small) + impedance_log(large).replace("z ", "r ")
    assert zqbench.read_impedances(text)["hsd_dn_p"] == pytest.approx(50.0)
    assert zqbench.read_impedances(text, "r")["hsd_dn_p"] == pytest.approx(52.0)
