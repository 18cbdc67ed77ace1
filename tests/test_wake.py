import numpy as np
import pytest

from mobstak import wake

PERIOD = 40e-9
START = 160e-9
STOP = START + 3e-6
TAU = 300e-9
FINAL = 0.6
RIPPLE = 0.02  # zero mean over each period


# SYNTHETIC WAVEFORMS

def ripple(time, phase=0.0):
    return RIPPLE * np.sin(2 * np.pi * (time / PERIOD + phase))


def exponential(time, amplitude, tau=TAU, delay=0.0, final=FINAL):
    # Constant before start + delay, then decaying from final + amplitude to final
    since = np.maximum(time - START - delay, 0)
    return final + amplitude * np.exp(-since / tau)


def expected(amplitude, tau=TAU, delay=0.0, tolerance=wake.TOLERANCE, end=STOP):
    # A centred average of exp(-t / tau) over a window w is exp(-t / tau) * sinh(x) / x with x = w / (2 tau). The
    # final level keeps what is left of the exponential in the run's final window.
    def factor(window):
        return np.sinh(window / (2 * tau)) / (window / (2 * tau))

    final_window = wake.FINAL_PERIODS * PERIOD
    left = np.exp(-(end - final_window / 2 - START - delay) / tau) * factor(final_window)
    return delay - tau * np.log((tolerance / abs(amplitude) + left) / factor(PERIOD))


def sampled(amplitude, step=0.05e-9, **options):
    time = np.arange(0, STOP + step / 2, step)
    return time, exponential(time, amplitude, **options) + ripple(time)


# KNOWN ANSWERS

def test_exponential_known_answer():
    time, volts = sampled(0.1)
    assert wake.settle_time(time, volts, START, PERIOD) == pytest.approx(expected(0.1), abs=0.5e-9)


def test_negative_step_known_answer():
    time, volts = sampled(-0.25)
    assert wake.settle_time(time, volts, START, PERIOD) == pytest.approx(expected(-0.25), abs=0.5e-9)


def test_twice_the_time_constant():
    time, volts = sampled(0.1, tau=2 * TAU)
    slow = wake.settle_time(time, volts, START, PERIOD)
    assert slow == pytest.approx(expected(0.1, tau=2 * TAU), abs=0.5e-9)
    assert 1.8 < slow / expected(0.1) < 1.95


def test_half_the_tolerance_adds_tau_log_2():
    time, volts = sampled(0.1)
    narrow = wake.settle_time(time, volts, START, PERIOD, tolerance=wake.TOLERANCE / 2)
    wide = wake.settle_time(time, volts, START, PERIOD, tolerance=2 * wake.TOLERANCE)
    assert narrow - wake.settle_time(time, volts, START, PERIOD) == pytest.approx(TAU * np.log(2), abs=1e-9)
    assert wake.settle_time(time, volts, START, PERIOD) - wide == pytest.approx(TAU * np.log(2), abs=1e-9)


def test_ripple_is_averaged_away():
    # 20 mV of ripple alone never leaves a 5 mV band once each window holds a whole period
    time = np.arange(0, STOP, 0.05e-9)
    assert wake.settle_time(time, FINAL + ripple(time), START, PERIOD) == 0.0


def test_ripple_longer_than_the_window_is_not():
    # A one-period average of a ripple of twice the period still swings by 25 mV
    time = np.arange(0, STOP, 0.05e-9)
    with pytest.raises(ValueError):
        wake.settle_time(time, FINAL + ripple(time / 2), START, PERIOD)


def test_final_level_comes_from_the_end():
    # A level that moves 8 mV late in the run settles to where the run ends, not to where it began. The centred
    # average is 3 mV from the new level once 3/8 of the window lies past the step.
    time = np.arange(0, STOP, 0.05e-9)
    step_at = START + 1e-6
    volts = FINAL + ripple(time) + np.where(time > step_at, 0.008, 0.0)
    moved = wake.settle_time(time, volts, START, PERIOD)
    assert moved == pytest.approx(1e-6 - PERIOD / 2 + PERIOD * 3 / 8, abs=0.2e-9)


# GRID

@pytest.mark.parametrize("delay", [0.0, 0.13e-9, 0.31e-9, 7.7e-9, 19.9e-9, 23.45e-9])
def test_same_answer_at_every_offset(delay):
    # The step and the ripple move together against the averaging grid, which starts at start
    time = np.arange(0, STOP, 0.05e-9)
    volts = exponential(time, 0.1, delay=delay) + ripple(time, phase=-delay / PERIOD)
    assert wake.settle_time(time, volts, START, PERIOD) == pytest.approx(expected(0.1, delay=delay), abs=0.5e-9)


@pytest.mark.parametrize("step", [0.1e-9, 0.37e-9, 1.3e-9])
def test_same_answer_on_uneven_time_points(step):
    # Simulator time points of uneven spacing, the ripple left out because a coarse grid cannot hold its edges
    rng = np.random.default_rng(5)
    time = np.cumsum(rng.uniform(0.2 * step, 1.8 * step, int(STOP / step) + 10))
    time = np.concatenate([[0.0], time[time < STOP]])
    volts = exponential(time, 0.1)
    assert wake.settle_time(time, volts, START, PERIOD) == pytest.approx(expected(0.1), abs=0.5e-9)


# WORST OF THE RAILS

@pytest.mark.parametrize("slowest", wake.RAILS)
def test_each_rail_slowest_in_turn(slowest):
    time = np.arange(0, STOP, 0.05e-9)
    taus = {name: (2 * TAU if name == slowest else TAU * (1 + 0.2 * index)) for index, name in enumerate(wake.RAILS)}
    rails = {name: exponential(time, 0.1, tau=tau) + ripple(time) for name, tau in taus.items()}
    worst, each = wake.wake_time(time, rails, START, PERIOD)
    assert worst == pytest.approx(expected(0.1, tau=2 * TAU), abs=0.5e-9)
    assert max(each, key=each.get) == slowest
    for name, tau in taus.items():
        assert each[name] == pytest.approx(expected(0.1, tau=tau), abs=0.5e-9)


# FAILURES

@pytest.mark.parametrize("kind", ["slow", "ramp", "swing"])
def test_never_settles(kind):
    time = np.arange(0, STOP, 0.05e-9)
    if kind == "slow":
        volts = exponential(time, 0.1, tau=3e-6)
    elif kind == "ramp":
        volts = FINAL + 0.02 * np.maximum(time - START, 0) / 1e-6
    else:
        volts = FINAL + 0.1 * np.sin(2 * np.pi * time / 1e-6)
    with pytest.raises(ValueError):
        wake.settle_time(time, volts, START, PERIOD)


def test_drift_into_the_final_window_fails():
    time = np.arange(0, STOP, 0.05e-9)
    volts = FINAL + 0.02 * (time > STOP - 0.2e-6)
    with pytest.raises(ValueError):
        wake.settle_time(time, volts, START, PERIOD)


def test_bump_inside_the_final_window_fails():
    # The halves of the final window agree, but the level between them does not
    time = np.arange(0, STOP, 0.05e-9)
    middle = time[-1] - wake.FINAL_PERIODS * PERIOD / 2
    volts = FINAL + 0.03 * (np.abs(time - middle) < 30e-9)
    with pytest.raises(ValueError):
        wake.settle_time(time, volts, START, PERIOD)


def test_missing_rail():
    time, volts = sampled(0.1)
    with pytest.raises(ValueError):
        wake.wake_time(time, {"vr1": volts, "vm": volts}, START, PERIOD)


@pytest.mark.parametrize("garble", ["nan", "inf", "short", "backwards", "repeated", "empty", "matrix"])
def test_garbled_waveform(garble):
    time, volts = sampled(0.1)
    if garble == "nan":
        volts = volts.copy()
        volts[1000] = np.nan
    elif garble == "inf":
        time = time.copy()
        time[-1] = np.inf
    elif garble == "short":
        volts = volts[:-1]
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "repeated":
        time = time.copy()
        time[500] = time[499]
    elif garble == "empty":
        time, volts = time[:0], volts[:0]
    else:
        volts = np.vstack([volts, volts])
    with pytest.raises(ValueError):
        wake.settle_time(time, volts, START, PERIOD)


@pytest.mark.parametrize("start, period, options", [
    (START, 0.0, {}),
    (START, -PERIOD, {}),
    (START, PERIOD, {"tolerance": 0.0}),
    (START, PERIOD, {"average_periods": 1.5}),
    (START, PERIOD, {"final_periods": 1}),
    (10e-9, PERIOD, {}),  # the first window would begin before the run
    (STOP - 0.1e-6, PERIOD, {}),  # start inside the final level's window
    (STOP + 1e-6, PERIOD, {}),
])
def test_bad_timing(start, period, options):
    time, volts = sampled(0.1)
    with pytest.raises(ValueError):
        wake.settle_time(time, volts, start, period, **options)


def test_non_numeric_input():
    time, volts = sampled(0.1)
    with pytest.raises(ValueError):
        wake.settle_time(time, [f"{value}x" for value in volts], START, PERIOD)
