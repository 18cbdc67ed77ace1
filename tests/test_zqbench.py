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
    return {group: value for level in zqbench.LEVELS for group in zqbench.level_pins(level).values()}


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


def test_parked_stack_gates_follow_their_own_codes_on_the_die_rails():
    codes = {"nrz_up": 5, "nrz_dn": 10, "hsd_up": 1, "hsd_dn": 2, "lsd_src": 3, "lsd_snk": 4}
    lines = zqbench.stack_lines("_t", ["nrz_up_p", "hsd_dn_n", "s2"], codes, ["a", "b", "c", "d"])
    assert lines[0] == "xstack_t vdd_t vm_t vr1_t vr2_t vss_t a b c d"
    nets = lines[1].split()[1:-1]
    groups = legs.STACK_GROUPS
    assert len(nets) == 5 * len(groups)
    assert nets[5 * groups.index("nrz_up_p"):][:5] == ["vss_t", "vss_t", "vdd_t", "vss_t", "vdd_t"]  # PMOS, code 5
    assert nets[5 * groups.index("hsd_dn_n"):][:5] == ["vdd_t", "vss_t", "vdd_t", "vss_t", "vss_t"]  # code 2
    assert nets[5 * groups.index("s2"):][:5] == ["vdd_t", "vss_t", "vdd_t", "vss_t", "vss_t"]  # hsd_dn's code
    assert nets[5 * groups.index("nrz_dn_p"):][:5] == ["vss_t"] * 5


def test_each_level_holds_its_own_pins():
    pins = {level: zqbench.level_pins(level) for level in zqbench.LEVELS}
    assert pins["nrz_1"] == {"p": "nrz_up_p", "n": "nrz_dn_n"}
    assert pins["pam_m1"] == {"p": "lsd_snk_p", "n": "lsd_src_n"}
    assert pins["pam_p3"] == {"p": "hsd_up_p", "n": "hsd_dn_n"}


# CLOCK AND ADDRESS PATTERN
def test_pattern_clocks_and_counts_the_address():
    rows = [line.split() for line in zqbench.clock_pattern(stop=200e-9, period=8e-9, slot=16e-9).splitlines()]
    times = [float(row[0]) for row in rows]
    assert times[:3] == pytest.approx([0, 4e-9, 8e-9])
    assert [row[1] for row in rows[:4]] == ["1s", "0s", "1s", "0s"]
    by_time = {round(float(row[0]) * 1e9): "".join(word[0] for word in row[2:]) for row in rows}
    assert by_time[0] == "0000" and by_time[12] == "0000"
    assert by_time[16] == "0001" and by_time[32] == "0010" and by_time[48] == "0011"
    assert by_time[192] == "1100"
    assert times[-1] >= 200e-9


def test_pattern_needs_the_address_on_a_clock_edge():
    with pytest.raises(ValueError):
        zqbench.clock_pattern(stop=100e-9, period=8e-9, slot=15e-9)
    with pytest.raises(ValueError):
        zqbench.clock_pattern(stop=0, period=8e-9, slot=16e-9)


# CALIBRATION STATUS
def status_bits(**raised):
    status = {name: 0 for name in zqbench.STATUS}
    status.update(raised)
    return status


def test_only_done_alone_is_a_good_calibration():
    assert zqbench.calibration_flags(status_bits(done=1)) == []
    for name in zqbench.STATUS[1:]:
        assert zqbench.calibration_flags(status_bits(done=1, **{name: 1})) == [name]
    assert zqbench.calibration_flags(status_bits()) == ["done missing"]
    assert zqbench.calibration_flags(status_bits(timeout=1, end_lsd_snk=1)) == ["done missing", "timeout",
                                                                                 "end_lsd_snk"]


def test_a_status_without_every_bit_fails():
    status = status_bits(done=1)
    del status["end_lsd_snk"]
    with pytest.raises(ValueError, match="end_lsd_snk"):
        zqbench.calibration_flags(status)


# PARKED LANES
def parked_log(volts, vr1_amps, vr2_amps=None):
    lines = [f"park_v {net} {value:.9g}" for net, value in volts.items()]
    lines += [f"park_i vr1 {vr1_amps:.9g}", f"park_i vr2 {-vr1_amps if vr2_amps is None else vr2_amps:.9g}"]
    return "noise\n" + "\n".join(lines) + "\n"


def parked_volts():
    # NRZ: 50 and 60 ohm legs around the far end, PAM4: 45 and 55 ohm
    nrz = 0.9 / (50 + 60 + zqbench.FAR_END_OHM)
    pam = 0.9 / (45 + 55 + zqbench.FAR_END_OHM)
    return {"vdd": 1.8, "vm": 0.9, "vr1": 0.6, "vr2": 0.3, "vss": 0.0,
            "txn_p": 1.8 - 50 * nrz, "txn_n": 0.9 + 60 * nrz, "txp_p": 0.9 - 45 * pam, "txp_n": 55 * pam}


def test_parked_paths_give_their_own_resistance():
    resistors = zqbench.parked_resistors(parked_log(parked_volts(), 3e-3))
    assert resistors["nrz_up"] == pytest.approx(50) and resistors["nrz_dn"] == pytest.approx(60)
    assert resistors["hsd_up"] == pytest.approx(45) and resistors["hsd_dn"] == pytest.approx(55)
    assert resistors["s1"] == pytest.approx(100)


def test_a_garbled_parked_log_fails():
    volts = parked_volts()
    with pytest.raises(ValueError, match="return"):
        zqbench.parked_resistors(parked_log(volts, 3e-3, vr2_amps=-2e-3))
    with pytest.raises(ValueError, match="s1"):
        zqbench.parked_resistors(parked_log(volts, -3e-3))
    volts["txn_p"], volts["txn_n"] = volts["txn_n"], volts["txn_p"]
    with pytest.raises(ValueError, match="nrz"):
        zqbench.parked_resistors(parked_log(volts, 3e-3))
    volts = parked_volts()
    del volts["vm"]
    with pytest.raises(ValueError, match="lacks"):
        zqbench.parked_resistors(parked_log(volts, 3e-3))
    with pytest.raises(ValueError):
        zqbench.parked_resistors(parked_log(parked_volts(), float("nan")))


# RETURN LOSS
def sweep_text(frequency, vectors):
    names = list(vectors)
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = []
    for k, f in enumerate(frequency):
        rows.append(f"{f:.8e} " + " ".join(f"{vectors[name][k].real:.8e} {vectors[name][k].imag:.8e}"
                                           for name in names))
    return "\n".join([header] + rows) + "\n"


def test_sweep_table_is_read_back():
    frequency = np.array([1e6, 2e6, 4e6])
    vectors = {"d_a": np.array([1 + 2j, 3 - 4j, 0.5j]), "d_b": np.array([-1, 2, 3 + 0j])}
    read_frequency, read = zqbench.read_sweep(sweep_text(frequency, vectors), list(vectors))
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read["d_a"], vectors["d_a"]) and np.allclose(read["d_b"], vectors["d_b"])


def test_a_garbled_sweep_table_fails():
    frequency = np.array([1e6, 2e6, 4e6])
    vectors = {"d_a": np.array([1 + 2j, 3 - 4j, 0.5j])}
    text = sweep_text(frequency, vectors)
    with pytest.raises(ValueError, match="columns"):
        zqbench.read_sweep(text, ["d_b"])
    with pytest.raises(ValueError):
        zqbench.read_sweep(text.replace("3.00000000e+00", "nan"), ["d_a"])
    with pytest.raises(ValueError):
        zqbench.read_sweep(text.replace("3.00000000e+00", "x"), ["d_a"])
    with pytest.raises(ValueError):
        zqbench.read_sweep(text.rsplit("\n", 2)[0] + " 1.0\n", ["d_a"])
    with pytest.raises(ValueError, match="empty"):
        zqbench.read_sweep("", ["d_a"])


def test_return_loss_of_known_impedances():
    assert zqbench.return_loss_db(100.0) > 200
    assert zqbench.return_loss_db(300.0) == pytest.approx(6.0206, abs=1e-3)    # reflection 0.5
    assert zqbench.return_loss_db(100 / 3) == pytest.approx(6.0206, abs=1e-3)  # -0.5
    assert zqbench.return_loss_db(100 + 100j) == pytest.approx(-20 * np.log10(abs(100j / (200 + 100j))))
    with pytest.raises(ValueError):
        zqbench.return_loss_db(np.nan)


BAND = np.logspace(6, 9, 121)
NAMED = np.linspace(50e6, 1e9, 20)


def sweep_tables(impedances, band=BAND, named=NAMED):
    """band.txt and named.txt as the impedance deck writes them, from each level's impedance against frequency."""
    return {table: sweep_text(frequency, {f"d_{level}": 1 / impedance(frequency) + 0j
                                          for level, impedance in impedances.items()})
            for table, frequency in (("band", band), ("named", named))}


def parallel_capacitance(capacitance):
    return lambda f: 100 / (1 + 2j * np.pi * f * 100 * capacitance)


def parallel_capacitance_loss(f, capacitance):
    # Gamma = -jx / (2 + jx) with x = 2 pi f 100 C
    x = 2 * np.pi * f * 100 * capacitance
    return -20 * np.log10(x / np.sqrt(4 + x ** 2))


def resistive(ohms):
    return lambda f: ohms + 0 * f


def test_parallel_capacitance_is_worst_at_each_band_top():
    figures = zqbench.read_return_loss(sweep_tables({"nrz_1": parallel_capacitance(1e-12)}), ["nrz_1"])["nrz_1"]
    assert figures["low"] == pytest.approx((parallel_capacitance_loss(500e6, 1e-12), 500e6), rel=1e-6)
    assert figures["high"] == pytest.approx((parallel_capacitance_loss(1e9, 1e-12), 1e9), rel=1e-6)
    assert figures["low"][0] == pytest.approx(16.183, abs=1e-3)
    assert figures["high"][0] == pytest.approx(10.466, abs=1e-3)


def test_resistive_mismatch_reads_the_same_in_both_bands():
    figures = zqbench.read_return_loss(sweep_tables({"pam_m3": resistive(150.0)}), ["pam_m3"])["pam_m3"]
    assert figures["low"][0] == pytest.approx(13.979, abs=1e-3)   # reflection 0.2
    assert figures["high"][0] == pytest.approx(13.979, abs=1e-3)


def test_worst_level_is_picked_in_either_order():
    flat, capacitive = resistive(150.0), parallel_capacitance(1e-12)
    for impedances in ({"nrz_1": flat, "pam_p1": capacitive}, {"pam_p1": capacitive, "nrz_1": flat}):
        return_loss = zqbench.read_return_loss(sweep_tables(impedances), list(impedances))
        worst = zqbench.worst_of_levels(return_loss)
        assert worst["low"][0] == pytest.approx(13.979, abs=1e-3) and worst["low"][2] == "nrz_1"
        assert worst["high"] == pytest.approx((10.466, 1e9, "pam_p1"), abs=1e-3)

    for impedances in ({"nrz_0": parallel_capacitance(1e-12), "pam_m1": parallel_capacitance(2e-12)},
                       {"pam_m1": parallel_capacitance(2e-12), "nrz_0": parallel_capacitance(1e-12)}):
        worst = zqbench.worst_of_levels(zqbench.read_return_loss(sweep_tables(impedances), list(impedances)))
        assert worst["low"] == pytest.approx((10.466, 500e6, "pam_m1"), abs=1e-3)
        assert worst["high"] == pytest.approx((5.481, 1e9, "pam_m1"), abs=1e-3)
    with pytest.raises(ValueError):
        zqbench.worst_of_levels({})


def test_band_figures_do_not_depend_on_the_grid():
    edges = np.array([1e6, 500e6, 1e9])
    step = 3 / 120
    grids = {"sweeps": np.concatenate([BAND, NAMED]),
             "shifted": np.concatenate([np.logspace(6 + step / 2, 9 - step / 2, 120), edges]),
             "denser": np.concatenate([np.logspace(6, 9, 481), np.linspace(50e6, 1e9, 96)])}
    impedance = parallel_capacitance(1.5e-12)
    for name, frequency in grids.items():
        figures = zqbench.band_return_loss(frequency, 1 / impedance(frequency))
        assert figures["low"] == pytest.approx((parallel_capacitance_loss(500e6, 1.5e-12), 500e6), rel=1e-9), name
        assert figures["high"] == pytest.approx((parallel_capacitance_loss(1e9, 1.5e-12), 1e9), rel=1e-9), name


def test_a_dip_between_grid_points_reads_no_worse_than_the_grid_allows():
    frequency = np.concatenate([BAND, NAMED])
    low, high = BAND[40], BAND[41]  # 10 MHz and the next point up
    centre = np.sqrt(low * high)

    def impedance(f):
        return 100 + 200 * np.exp(-(np.log(f / centre) / 0.03) ** 2)  # 300 ohm (6.02 dB) at the centre only
    loss = zqbench.return_loss_db(impedance(frequency))
    figures = zqbench.band_return_loss(frequency, 1 / impedance(frequency))
    assert figures["low"][0] == pytest.approx(loss[frequency <= 500e6].min(), rel=1e-12)
    assert figures["low"][0] > zqbench.return_loss_db(300.0) + 3
    assert figures["low"][1] == pytest.approx(low, rel=1e-9) or figures["low"][1] == pytest.approx(high, rel=1e-9)
    assert figures["high"][0] > 60


def test_the_deeper_of_two_dips_is_taken_in_either_order():
    frequency = np.concatenate([BAND, NAMED])
    for deep, shallow in ((BAND[20], BAND[80]), (BAND[80], BAND[20])):
        def impedance(f):
            return 100 + 200 * np.isclose(f, deep) + 50 * np.isclose(f, shallow)
        figures = zqbench.band_return_loss(frequency, 1 / impedance(frequency))
        assert figures["low"] == pytest.approx((6.0206, deep), rel=1e-4)


def test_return_loss_refuses_short_sweeps_and_bad_tables():
    impedances = {"nrz_1": resistive(100.0)}
    with pytest.raises(ValueError, match="runs from"):
        zqbench.read_return_loss(sweep_tables(impedances, band=BAND[:-3]), ["nrz_1"])
    with pytest.raises(ValueError, match="runs from"):
        zqbench.read_return_loss(sweep_tables(impedances, band=BAND[2:]), ["nrz_1"])
    with pytest.raises(ValueError, match="runs from"):
        zqbench.read_return_loss(sweep_tables(impedances, named=NAMED[:-1]), ["nrz_1"])
    without_edge = np.concatenate([BAND, NAMED[NAMED != 500e6]])
    with pytest.raises(ValueError, match="5e\\+08"):
        zqbench.band_return_loss(without_edge, 1 / resistive(100.0)(without_edge))

    tables = sweep_tables(impedances)
    with pytest.raises(ValueError, match="columns"):
        zqbench.read_return_loss(tables, ["nrz_0"])
    garbled = dict(tables, named=tables["named"].replace("1.00000000e-02", "1.0000000oe-02", 1))
    with pytest.raises(ValueError, match="not a number"):
        zqbench.read_return_loss(garbled, ["nrz_1"])
    nan = dict(tables, band=tables["band"].replace("1.00000000e-02", "nan", 1))
    with pytest.raises(ValueError, match="not finite"):
        zqbench.read_return_loss(nan, ["nrz_1"])
    with pytest.raises(ValueError, match="not finite"):
        zqbench.band_return_loss(BAND, np.where(BAND == BAND[7], np.nan, 0.01))
    with pytest.raises(ValueError, match="zero"):
        zqbench.band_return_loss(BAND, np.where(BAND == BAND[7], 0, 0.01))


def test_rail_peak_picks_the_largest_either_way():
    frequency = np.array([1e6, 4e6, 10e6])
    low = np.array([5, 20, 8]) * (1 + 0j)
    high = np.array([6, 9, 45j])
    assert zqbench.peak_impedance(frequency, [low, high]) == (45.0, 10e6)
    assert zqbench.peak_impedance(frequency, [high, low]) == (45.0, 10e6)
    with pytest.raises(ValueError):
        zqbench.peak_impedance(frequency, [])


def test_a_non_finite_or_negative_impedance_is_refused():
    table = all_groups(50.0)
    text = impedance_log(table)
    with pytest.raises(ValueError, match="nan"):
        zqbench.read_impedances(text.replace("z hsd_up_p 50", "z hsd_up_p nan"))
    with pytest.raises(ValueError):
        zqbench.read_impedances(text.replace("z hsd_up_p 50", "z hsd_up_p -50"))
    table["nrz_dn_p"] = float("nan")
    with pytest.raises(ValueError):
        zqbench.worst_error_pct(table)


def test_small_signal_and_large_signal_lines_are_kept_apart():
    small = all_groups(50.0)
    large = all_groups(52.0)
    text = impedance_log(small) + impedance_log(large).replace("z ", "r ")
    assert zqbench.read_impedances(text)["hsd_dn_p"] == pytest.approx(50.0)
    assert zqbench.read_impedances(text, "r")["hsd_dn_p"] == pytest.approx(52.0)


# TEMPERATURE
def test_shifted_temperatures_stay_inside_the_range():
    assert zqbench.shifted_temperatures(25) == [-5, 55]
    assert zqbench.shifted_temperatures(85) == [55]
    assert zqbench.shifted_temperatures(-20) == [10]
    assert zqbench.shifted_temperatures(60) == [30]
    with pytest.raises(ValueError):
        zqbench.shifted_temperatures(25, shift=200)


def test_header_temperature_is_read_once():
    assert zqbench.header_temperature("* tt\n.param x=1\n.temp -20\n") == -20
    with pytest.raises(ValueError):
        zqbench.header_temperature("* no temperature\n")
    with pytest.raises(ValueError):
        zqbench.header_temperature(".temp 25\n.temp 85\n")


def shifted_log(tables):
    return "".join(f"zt {temperature:g} {group} {value:.6g}\n" for temperature, table in tables.items()
                   for group, value in table.items())


def test_shifted_impedances_are_read_by_temperature():
    cold, warm = all_groups(48.0), all_groups(53.0)
    warm["lsd_src_p"] = 56.0
    text = impedance_log(all_groups(50.0)) + shifted_log({-5: cold, 55: warm})
    tables = zqbench.read_shifted_impedances(text, [-5, 55])
    assert tables[55]["lsd_src_p"] == pytest.approx(56.0) and tables[-5]["nrz_up_p"] == pytest.approx(48.0)
    assert zqbench.read_impedances(text)["lsd_src_p"] == pytest.approx(50.0)
    assert zqbench.worst_error_pct(tables[55]) == pytest.approx(12.0)


def test_a_missing_or_unasked_temperature_fails():
    cold = all_groups(48.0)
    text = shifted_log({-5: cold})
    with pytest.raises(ValueError, match="55"):
        zqbench.read_shifted_impedances(text, [-5, 55])
    with pytest.raises(ValueError, match="not asked"):
        zqbench.read_shifted_impedances(shifted_log({-5: cold, 10: cold}), [-5])
    del cold["hsd_dn_n"]
    with pytest.raises(ValueError, match="hsd_dn_n"):
        zqbench.read_shifted_impedances(shifted_log({-5: cold}), [-5])
    with pytest.raises(ValueError):
        zqbench.read_shifted_impedances(shifted_log({-5: all_groups(float("nan"))}), [-5])


def test_drift_per_degree_takes_the_steepest_level():
    own = all_groups(50.0)
    cold, hot = all_groups(49.0), all_groups(52.0)
    hot["lsd_snk_n"] = 54.0
    assert zqbench.drift_per_degree(own, 25, {-20: cold, 85: hot}) == pytest.approx(100 * 5 / 50 / 105)
    assert zqbench.drift_per_degree(own, 85, {-20: cold, 25: all_groups(50.5)}) == pytest.approx(
        100 * 1 / 50 / 105)
    with pytest.raises(ValueError):
        zqbench.drift_per_degree(own, 25, {})


# ROW FIGURES
def with_errors(*errors):
    """Every group at 50 ohm except the given (group, percent) pairs."""
    table = all_groups(50.0)
    table.update({group: 50.0 * (1 + percent / 100) for group, percent in errors})
    return table


def reordered(table):
    return dict(reversed(list(table.items())))


@pytest.mark.parametrize("low, high, worst", [(-12.0, 8.0, -12.0), (-8.0, 12.0, 12.0)])
@pytest.mark.parametrize("order", [dict, reordered])
def test_row_figures_take_the_largest_error_of_either_sign(low, high, worst, order):
    table = with_errors(("hsd_up_p", low), ("lsd_snk_n", high))
    large_signal = with_errors(("nrz_dn_n", low / 2), ("hsd_dn_p", high / 2))
    shifted = {-5: with_errors(("lsd_src_n", low + 1)), 55: with_errors(("nrz_up_p", high - 1))}
    figures = zqbench.impedance_figures(order(table), order(large_signal),
                                        order({temperature: order(values) for temperature, values in shifted.items()}))
    shifted_worst = worst - np.sign(worst)
    assert figures == pytest.approx({
        "impedance_error_pct": 12.0, "impedance_error_signed_pct": worst, "vi_error_signed_pct": worst / 2,
        "impedance_shifted_error_pct": 11.0, "impedance_shifted_error_signed_pct": shifted_worst,
        "impedance_error_at_minus_5c_signed_pct": low + 1, "impedance_error_at_55c_signed_pct": high - 1})


def test_row_figures_add_the_drift_only_with_the_calibration_temperature():
    table = all_groups(50.0)
    shifted = {-5: all_groups(49.0), 55: with_errors(("hsd_dn_n", 6.0))}
    assert "impedance_drift_pct_per_c" not in zqbench.impedance_figures(table, table, shifted)
    figures = zqbench.impedance_figures(table, table, shifted, own=25)
    assert figures["impedance_drift_pct_per_c"] == pytest.approx(100 * (53 - 49) / 50 / 60)


def test_row_figures_refuse_non_finite_or_missing_levels():
    good = all_groups(50.0)
    shifted = {-5: all_groups(49.0), 55: all_groups(51.0)}
    zqbench.impedance_figures(good, good, shifted)

    for value in (float("nan"), float("inf"), -50.0, 0.0):
        bad = {**good, "nrz_up_n": value}
        for arguments in [(bad, good, shifted), (good, bad, shifted), (good, good, {**shifted, 55: bad})]:
            with pytest.raises(ValueError):
                zqbench.impedance_figures(*arguments)

    lacking = dict(good)
    del lacking["lsd_snk_p"]
    unknown = {**good, "s1_p": 50.0}
    for bad in (lacking, unknown, {}):
        for arguments in [(bad, good, shifted), (good, bad, shifted), (good, good, {-5: good, 55: bad})]:
            with pytest.raises(ValueError):
                zqbench.impedance_figures(*arguments)
    with pytest.raises(ValueError, match="lsd_snk_p"):
        zqbench.impedance_figures(lacking, good, shifted)
    with pytest.raises(ValueError):
        zqbench.impedance_figures(good, good, {})


# CALIBRATION EFFORT
RUSAGE = """Total iterations = 27519
Transient iterations = 26858
Circuit Equations = 3455
Transient timepoints = 6648
Accepted timepoints = 5869
Rejected timepoints = 779
"""


def test_transient_effort_reads_the_rusage_lines():
    assert zqbench.transient_effort("tran simulation interrupted\n" + RUSAGE) == {
        "iterations": 26858, "timepoints": 6648}


def test_transient_effort_refuses_a_missing_or_garbled_log():
    with pytest.raises(ValueError, match="no transient iterations or transient timepoints"):
        zqbench.transient_effort("Total iterations = 27519\n")
    with pytest.raises(ValueError, match="no transient timepoints"):
        zqbench.transient_effort(RUSAGE.replace("Transient timepoints", "Timepoints"))
    with pytest.raises(ValueError, match="unreadable"):
        zqbench.transient_effort(RUSAGE.replace("= 26858", "= 2.6e4"))
    with pytest.raises(ValueError, match="twice"):
        zqbench.transient_effort(RUSAGE + RUSAGE)
    with pytest.raises(ValueError, match="no transient step"):
        zqbench.transient_effort(RUSAGE.replace("= 6648", "= 0"))


# PASS GATES OF THE PARKED DECK
GATES_LOG = """park_i vr2 -0.00142
pass_gate xmid.pg 0.818433
pass_gate xsrc.gate 1.37678
pass_gate xsnk.gate 0.79832
"""


def test_pass_gates_are_read_by_node():
    assert zqbench.pass_gates(GATES_LOG) == {"xmid.pg": 0.818433, "xsrc.gate": 1.37678, "xsnk.gate": 0.79832}


def test_pass_gates_refuse_a_missing_or_garbled_line():
    with pytest.raises(ValueError, match="lacks the pass gate xsnk.gate"):
        zqbench.pass_gates(GATES_LOG.replace("pass_gate xsnk.gate 0.79832\n", ""))
    with pytest.raises(ValueError, match="parked stack"):
        zqbench.pass_gates(GATES_LOG.replace("1.37678", "v(xregulators.xsrc.gate)"))
    with pytest.raises(ValueError, match="parked stack"):
        zqbench.pass_gates(GATES_LOG.replace("0.818433", "nan"))
    with pytest.raises(ValueError, match="parked stack"):
        zqbench.pass_gates(GATES_LOG + "pass_gate xmid.pg 0.9\n")
    with pytest.raises(ValueError, match="parked stack"):
        zqbench.pass_gates(GATES_LOG.replace("pass_gate xmid.pg 0.818433", "pass_gate xmid.pg"))
