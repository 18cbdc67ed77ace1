import numpy as np
import pytest

from mobstak import zqcells

VDD = 1.8
SENSE_OHM = 370.0  # zq_sense volts per amp of zq current
LOW_AMP = 0.975e-3
HIGH_AMP = 1.35e-3


# REFERENCE WINDOW
def window_log(pin_error=0.0, low_amp=LOW_AMP, high_amp=HIGH_AMP, short_amp=5.5e-3):
    first, last, step = zqcells.SWEEP_OHMS
    lines = ["Circuit: * zq reference window", f"zq_short {short_amp:.9g}", "No. of Data Rows : 31"]
    for ohms in np.arange(first, last + step / 2, step):
        pin_voltage = VDD / 8 * (1 + pin_error)
        pin_current = pin_voltage / ohms
        lines.append(f"zq_point {pin_voltage:.9g} {pin_current:.9g} {SENSE_OHM * pin_current:.9g} "
                     f"{SENSE_OHM * low_amp:.9g} {SENSE_OHM * high_amp:.9g}")
    return "\n".join(lines) + "\n"


def test_window_log_known_answer():
    short_amp, points = zqcells.read_window_log(window_log())
    assert short_amp == pytest.approx(5.5e-3)
    assert points.shape == (zqcells.SWEEP_POINTS, 5)
    low_amp, high_amp = zqcells.window_currents(points, VDD)
    assert low_amp == pytest.approx(LOW_AMP, rel=1e-6)
    assert high_amp == pytest.approx(HIGH_AMP, rel=1e-6)


def test_window_is_counted_in_the_resistor_current():
    # a pin 1% high carries 1% more current at every resistor, so the flags trip at 1% less VDD/8 current
    _, points = zqcells.read_window_log(window_log(pin_error=0.01))
    low_amp, high_amp = zqcells.window_currents(points, VDD)
    assert low_amp == pytest.approx(LOW_AMP / 1.01, rel=1e-6)
    assert high_amp == pytest.approx(HIGH_AMP / 1.01, rel=1e-6)


def test_window_with_swapped_or_missing_limits_fails():
    _, points = zqcells.read_window_log(window_log(low_amp=HIGH_AMP, high_amp=LOW_AMP))
    with pytest.raises(ValueError):
        zqcells.window_currents(points, VDD)
    # a high limit beyond the sweep's largest current, VDD/8 over 100 ohm
    _, points = zqcells.read_window_log(window_log(high_amp=3e-3))
    with pytest.raises(ValueError):
        zqcells.window_currents(points, VDD)


def test_window_log_missing_or_garbled_fails():
    text = window_log()
    with pytest.raises(ValueError):
        zqcells.read_window_log(text.replace("zq_short 0.0055\n", ""))
    with pytest.raises(ValueError):
        zqcells.read_window_log(text + "zq_short 0.0055\n")
    with pytest.raises(ValueError):
        zqcells.read_window_log(text.replace("zq_short 0.0055", "zq_short -0.0055"))
    lines = text.splitlines()
    point = next(index for index, line in enumerate(lines) if line.startswith("zq_point"))
    with pytest.raises(ValueError):
        zqcells.read_window_log("\n".join(lines[:point] + lines[point + 1:]))
    with pytest.raises(ValueError):
        zqcells.read_window_log("\n".join(lines[:point] + [lines[point].rsplit(" ", 1)[0]] + lines[point + 1:]))
    with pytest.raises(ValueError):
        zqcells.read_window_log(text.replace(lines[point].split()[2], "nan", 1))
    with pytest.raises(ValueError):
        zqcells.read_window_log(text.replace(lines[point].split()[3], "high", 1))


def test_rising_crossing_known_answer_and_refusals():
    x = np.linspace(0.0, 1.0, 11)
    assert zqcells.rising_crossing(x, 2 * x - 0.75) == pytest.approx(0.375)
    assert zqcells.rising_crossing(x, x - 0.3) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        zqcells.rising_crossing(x, 0.75 - 2 * x)
    with pytest.raises(ValueError):
        zqcells.rising_crossing(x, x + 0.1)
    with pytest.raises(ValueError):
        zqcells.rising_crossing(x, np.cos(8 * x))
    with pytest.raises(ValueError):
        zqcells.rising_crossing(x[::-1], x - 0.3)


# COMPARATOR OFFSET
def test_comparator_offset_is_the_trip_with_its_sign_turned():
    log = "Circuit: * comparator trip\ncomparator_trip 0.00199219 0.00200781\n"
    offset = zqcells.read_comparator_log(log)
    assert offset == pytest.approx(-2e-3)
    # a comparator that trips at +2 mV gives 1 only above it, as the model's signal + offset > 0 does
    for signal in (-3e-3, 1e-3, 1.9e-3, 2.1e-3, 5e-3):
        assert (signal + offset > 0) == (signal > 2e-3)
    assert zqcells.read_comparator_log("comparator_trip -0.0031 -0.0029\n") == pytest.approx(3e-3)


def test_comparator_log_missing_garbled_or_out_of_range_fails():
    for log in ("", "comparator_trip 0.001\n", "comparator_trip low high\n",
                "comparator_trip 0.001 0.002\ncomparator_trip 0.001 0.002\n",
                # never moved off the first limit: the trip lies outside the search or never came
                "comparator_trip 0.0159922 0.016\n", "comparator_trip -0.016 -0.0159922\n",
                "comparator_trip 0.002 0.001\n"):
        with pytest.raises(ValueError):
            zqcells.read_comparator_log(log)


# DECKS
def test_decks_name_the_corner_and_print_what_the_logs_read():
    env = {"name": "ss_hot", "vdd": 1.71, "header": "/kit/header.spice", "netlist": "/run/cells.spice"}
    window = zqcells.window_deck(env)
    assert window.startswith("* ") and "ss_hot" in window.splitlines()[0]
    assert f"repeat {zqcells.SWEEP_POINTS}" in window and "echo zq_short" in window and "echo zq_point" in window
    assert ".include /kit/header.spice" in window and ".include /run/cells.spice" in window
    comparator = zqcells.comparator_deck(env)
    assert f"repeat {zqcells.TRIP_TRIALS}" in comparator and "echo comparator_trip $&low $&high" in comparator
    # the trip is taken at VDD/4
    assert "vinp inp_source 0 0.427500" in comparator
