import numpy as np
import pytest

from mobstak import measure, prbs

UI = 500e-12
RISE = 100e-12
PREAMBLE = 2
NRZ_SWING = 0.45
PAM4_LEVELS = {-3: -0.45, -1: -0.15, 1: 0.15, 3: 0.45}


# SYNTHETIC WAVEFORMS

def ramp_waveform(values, start=0.0):
    # Each UI ramps linearly from the previous UI's value over RISE, then holds.
    # Breakpoints only, so the time step is far from uniform.
    time, volts = [start], [values[0]]
    for k, value in enumerate(values):
        time += [start + k * UI + RISE, start + (k + 1) * UI]
        volts += [value, value]
    return np.array(time), np.array(volts)


def with_isi(amplitudes, cursor, post_cursor):
    amplitudes = np.asarray(amplitudes, dtype=float)
    previous = np.concatenate([[amplitudes[0]], amplitudes[:-1]])
    return cursor * amplitudes + post_cursor * previous


def nrz_amplitudes(symbols):
    return np.where(np.asarray(symbols) == 1, NRZ_SWING, -NRZ_SWING)


def pam4_amplitudes(symbols, levels=PAM4_LEVELS):
    return np.array([levels[symbol] for symbol in symbols])


def pulse_waveform(symbols, shape):
    # Each UI carries its amplitude times shape(offset in UI), with a step at every UI boundary
    offsets = np.linspace(0, 1, 129)[:-1]
    time = (np.arange(len(symbols))[:, None] + offsets[None, :]).ravel() * UI
    volts = (nrz_amplitudes(symbols)[:, None] * shape(offsets)[None, :]).ravel()
    return np.append(time, len(symbols) * UI), np.append(volts, volts[-1])


def ramp_height(fraction, spacing, swing, cursor, post_cursor):
    # Worst upper and lower samples at a ramp fraction, from a run of outer levels on the far side
    return fraction * (cursor * spacing - 2 * post_cursor * swing) - 2 * (1 - fraction) * (cursor + post_cursor) * swing


def expected_width(spacing, swing, cursor, post_cursor):
    fractions = np.minimum(np.arange(32) * UI / 32 / RISE, 1)
    return np.count_nonzero(ramp_height(fractions, spacing, swing, cursor, post_cursor) > 0) / 32


# NRZ EYE

def test_nrz_eye_with_isi():
    symbols = prbs.prbs7_bits(127 + PREAMBLE)
    time, volts = ramp_waveform(with_isi(nrz_amplitudes(symbols), 0.8, 0.1))
    result = measure.eye(time, volts, UI, PREAMBLE * UI, symbols[PREAMBLE:], 2)

    assert result.height == pytest.approx(2 * NRZ_SWING * (0.8 - 0.1), abs=1e-12)
    assert result.heights == (result.height,)

    # Open once the ramp passes (1 + 0.1 / 0.8) / 2, which is phase 3.6
    assert expected_width(2 * NRZ_SWING, NRZ_SWING, 0.8, 0.1) == 28 / 32
    assert result.width == 28 / 32
    assert result.profile[0, 4] == pytest.approx(2 * NRZ_SWING * (0.8 * 0.25 - 0.1), abs=1e-12)
    assert result.profile[0, 3] < 0
    assert 7 <= result.best_phases[0] <= 31


def test_nrz_best_phase_and_width():
    symbols = prbs.prbs7_bits(127)
    triangle = lambda offset: np.maximum(0, 1 - np.abs(offset - 12 / 32) * 4)
    time, volts = pulse_waveform(symbols, triangle)
    result = measure.eye(time, volts, UI, 0.0, symbols, 2)

    assert result.best_phases == (12,)
    assert result.phase == 12
    assert result.height == pytest.approx(2 * NRZ_SWING)
    assert result.width == 15 / 32  # phases 5 to 19
    assert result.profile[0, 8] == pytest.approx(NRZ_SWING)


@pytest.mark.parametrize("middle, best, width", [
    (0.5, 0, 15 / 32),  # phases 25 to 31 and 0 to 7
    (0.45, 31, 16 / 32),  # phases 23 to 31 and 0 to 6
])
def test_nrz_width_wraps_around_the_ui(middle, best, width):
    symbols = prbs.prbs7_bits(127)
    valley = lambda offset: np.maximum(0, np.abs(offset - middle) - 0.25) * 4
    time, volts = pulse_waveform(symbols, valley)
    result = measure.eye(time, volts, UI, 0.0, symbols, 2)

    assert result.best_phases == (best,)
    assert result.width == width


# PAM4 EYE

@pytest.mark.parametrize("levels, smallest", [
    ({-3: -0.45, -1: -0.2, 1: 0.1, 3: 0.45}, 0),
    ({-3: -0.45, -1: -0.1, 1: 0.2, 3: 0.45}, 2),
])
def test_pam4_eyes_with_isi(levels, smallest):
    cursor, post_cursor, swing = 0.8, 0.05, 0.45
    symbols = prbs.prbs7_pam4_levels(127 + PREAMBLE)
    time, volts = ramp_waveform(with_isi(pam4_amplitudes(symbols, levels), cursor, post_cursor))
    result = measure.eye(time, volts, UI, PREAMBLE * UI, symbols[PREAMBLE:], 4)

    spacings = np.diff([levels[symbol] for symbol in (-3, -1, 1, 3)])
    heights = cursor * spacings - 2 * post_cursor * swing
    assert result.heights == pytest.approx(tuple(heights), abs=1e-12)
    assert result.height == pytest.approx(0.155, abs=1e-12)
    assert int(np.argmin(result.heights)) == smallest

    widths = tuple(expected_width(spacing, swing, cursor, post_cursor) for spacing in spacings)
    assert result.widths == widths
    assert sorted(widths) == [26 / 32, 26 / 32, 27 / 32]
    assert result.width == 26 / 32
    assert all(phase >= 7 for phase in result.best_phases)


def test_pam4_level_means_and_rlm():
    outer, inner = 0.45 * 200 / 210, 0.15 * 200 / 190
    levels = {-3: -outer, -1: -inner, 1: inner, 3: outer}
    symbols = prbs.prbs7_pam4_levels(127)
    time, volts = ramp_waveform(0.9 + pam4_amplitudes(symbols, levels))
    means = measure.level_means(time, volts, UI, 0.0, symbols, 4)

    assert means == pytest.approx([0.9 - outer, 0.9 - inner, 0.9 + inner, 0.9 + outer], abs=1e-12)
    assert measure.rlm(means) == pytest.approx(17 / 19, abs=1e-12)

    # Inside the first ramp the means are pulled towards the previous symbols
    assert not np.allclose(measure.level_means(time, volts, UI, 0.0, symbols, 4, phase=1), means)


# RLM

def old_ratio(means):
    return 3 * np.diff(means).min() / (means[-1] - means[0])


def test_rlm_legs_split_inner_levels_high():
    # HSD legs at +10% and LSD legs at -10% of 50 ohm into 100 ohm differential
    outer, inner = 0.45 * 200 / 210, 0.15 * 200 / 190
    means = [-outer, -inner, inner, outer]
    assert measure.rlm(means) == pytest.approx(17 / 19, abs=1e-12)
    assert round(measure.rlm(means), 3) == 0.895
    assert round(old_ratio(means), 3) == 0.947


def test_rlm_inner_levels_low():
    outer, inner = 0.45, 0.45 * 17 / 57
    assert measure.rlm([-outer, -inner, inner, outer]) == pytest.approx(17 / 19, abs=1e-12)

    # The legs split the other way
    outer, inner = 0.45 * 200 / 190, 0.15 * 200 / 210
    assert measure.rlm([-outer, -inner, inner, outer]) == pytest.approx(19 / 21, abs=1e-12)


def test_rlm_levels_scaled_by_ten_percent():
    # Outer levels at 1.1 times 450 mV and inner levels at 0.9 times 150 mV
    means = [-1.1 * 0.45, -0.9 * 0.15, 0.9 * 0.15, 1.1 * 0.45]
    assert measure.rlm(means) == pytest.approx(9 / 11, abs=1e-12)


@pytest.mark.parametrize("means, expected", [
    ([-0.45, -0.15, 0.17, 0.45], 2 - 0.51 / 0.45),
    ([-0.45, -0.17, 0.15, 0.45], 2 - 0.51 / 0.45),
    ([-0.45, -0.14, 0.15, 0.45], 0.42 / 0.45),
    ([-0.45, -0.15, 0.14, 0.45], 0.42 / 0.45),
])
def test_rlm_takes_the_worse_side(means, expected):
    assert measure.rlm(means) == pytest.approx(expected, abs=1e-12)
    assert measure.rlm(np.array(means) + 0.9) == pytest.approx(expected, abs=1e-12)


def test_rlm_ideal_levels():
    assert measure.rlm([-0.45, -0.15, 0.15, 0.45]) == pytest.approx(1.0)


# BIT ERRORS

def sent_waveform(reference, latency, count, flips=(), shift=None):
    period = len(reference)
    symbols = reference[(latency - PREAMBLE + np.arange(count + PREAMBLE + 2)) % period].copy()
    for index in flips:
        symbols[PREAMBLE + index] = shift(symbols[PREAMBLE + index])
    if shift is None or set(np.unique(reference)) == {0, 1}:
        amplitudes = nrz_amplitudes(symbols)
    else:
        amplitudes = pam4_amplitudes(symbols)
    return ramp_waveform(with_isi(amplitudes, 0.8, 0.05))


def test_compare_nrz_errors_and_latency():
    reference = prbs.prbs7_bits(127)
    flips = (40, 41, 90)
    time, volts = sent_waveform(reference, 37, 127, flips, shift=lambda bit: 1 - bit)
    assert measure.compare_bits(time, volts, UI, PREAMBLE * UI, 127, reference, 2) == (3, 127, 37, 3)

    # Starting one UI later is a latency one larger
    assert measure.compare_bits(time, volts, UI, (PREAMBLE + 1) * UI, 127, reference, 2) == (3, 127, 38, 3)


def test_compare_finds_an_eye_away_from_mid_ui():
    # Pulses open at phases 5 to 19 only, with UI 1 carrying reference symbol 37
    reference = prbs.prbs7_bits(127)
    symbols = reference[(36 + np.arange(130)) % 127]
    triangle = lambda offset: np.maximum(0, 1 - np.abs(offset - 12 / 32) * 4)
    time, volts = pulse_waveform(symbols, triangle)
    assert measure.compare_bits(time, volts, UI, UI, 127, reference, 2) == (0, 127, 37, 0)

    # Started 19/32 UI late, mid-UI sees no signal and the eye sits at phase 25 of the UI before
    assert measure.compare_bits(time, volts, UI, (1 + 19 / 32) * UI, 127, reference, 2) == (0, 127, 38, 0)


def test_compare_samples_at_the_eye_centre():
    # A glitch across mid-UI of UI 61 flips the sample at phase 16 but not at the peak, phase 12
    reference = prbs.prbs7_bits(127)
    symbols = reference[(36 + np.arange(130)) % 127]
    triangle = lambda offset: np.maximum(0, 1 - np.abs(offset - 12 / 32) * 4)
    time, volts = pulse_waveform(symbols, triangle)
    glitch = (time >= 61.4375 * UI) & (time <= 61.5625 * UI)
    volts[glitch] = -volts[glitch]
    assert measure.compare_bits(time, volts, UI, UI, 127, reference, 2) == (0, 127, 37, 0)


def test_compare_nrz_clean():
    reference = prbs.prbs7_bits(127)
    time, volts = sent_waveform(reference, 0, 127)
    result = measure.compare_bits(time, volts, UI, PREAMBLE * UI, 127, reference, 2)
    assert (result.errors, result.compared, result.latency) == (0, 127, 0)


def test_compare_pam4_errors_and_latency():
    reference = prbs.prbs7_pam4_levels(127)
    step = lambda symbol: -1 if symbol == -3 else symbol - 2
    flips = (20, 60, 61, 126)
    time, volts = sent_waveform(reference, 100, 127, flips, shift=step)
    assert measure.compare_bits(time, volts, UI, PREAMBLE * UI, 127, reference, 4) == (4, 127, 100, 4)
    assert measure.compare_bits(time, volts, UI, (PREAMBLE + 1) * UI, 127, reference, 4) == (4, 127, 101, 4)


def test_compare_pam4_counts_gray_bits():
    # Each flip crosses two levels to the code with both bits changed, so 3 symbols carry 6 bit errors
    reference = prbs.prbs7_pam4_levels(127)
    far = {-3: 1, -1: 3, 1: -3, 3: -1}
    time, volts = sent_waveform(reference, 50, 127, (30, 70, 110), shift=lambda symbol: far[symbol])
    assert measure.compare_bits(time, volts, UI, PREAMBLE * UI, 127, reference, 4) == (3, 127, 50, 6)

    # Outer to outer differs in one bit only
    outer = {-3: 3, 3: -3, -1: -1, 1: 1}
    flips = tuple(k for k in range(20, 127) if reference[(50 + k) % 127] in (-3, 3))[:2]
    time, volts = sent_waveform(reference, 50, 127, flips, shift=lambda symbol: outer[symbol])
    assert measure.compare_bits(time, volts, UI, PREAMBLE * UI, 127, reference, 4) == (2, 127, 50, 2)


def test_compare_error_in_latency_window():
    reference = prbs.prbs7_bits(127)
    time, volts = sent_waveform(reference, 5, 127, (3,), shift=lambda bit: 1 - bit)
    assert measure.compare_bits(time, volts, UI, PREAMBLE * UI, 127, reference, 2) == (127, 127, None, 127)


def test_compare_bad_input():
    reference = prbs.prbs7_bits(127)
    time, volts = sent_waveform(reference, 0, 127)
    with pytest.raises(ValueError):
        measure.compare_bits(time, volts, UI, PREAMBLE * UI, 200, reference, 2)
    with pytest.raises(ValueError):
        measure.compare_bits(time, np.where(time > 5e-9, np.nan, volts), UI, PREAMBLE * UI, 127, reference, 2)
    with pytest.raises(ValueError):
        measure.compare_bits(time, volts, UI, PREAMBLE * UI, 127, reference * 2, 2)
    with pytest.raises(ValueError):
        measure.compare_bits(time, volts, UI, PREAMBLE * UI, 127, np.tile([0, 1], 64), 2)


# EYE BAD INPUT

def test_eye_bad_input():
    symbols = prbs.prbs7_bits(127)
    time, volts = ramp_waveform(nrz_amplitudes(symbols))
    with pytest.raises(ValueError, match="cover"):
        measure.eye(time, volts, UI, UI, symbols, 2)
    with pytest.raises(ValueError):
        measure.eye(time[:-1], volts, UI, 0.0, symbols, 2)
    with pytest.raises(ValueError):
        measure.eye(time, np.where(time > 1e-9, np.nan, volts), UI, 0.0, symbols, 2)
    with pytest.raises(ValueError, match="unknown symbol"):
        measure.eye(time, volts, UI, 0.0, symbols * 3 - 1, 2)
    with pytest.raises(ValueError):
        measure.eye(time, volts, UI, 0.0, symbols, 3)
    with pytest.raises(ValueError):
        measure.eye(time, volts, UI, 0.0, np.ones(127, dtype=int), 2)
    with pytest.raises(ValueError):
        measure.rlm([-0.45, -0.15, 0.45])
    with pytest.raises(ValueError):
        measure.rlm([0.45, 0.15, -0.15, -0.45])


# SUPPLIES

def test_ripple():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    rail = np.array([0.0, 0.9, 0.905, 0.895, 0.905, 0.895])
    assert measure.ripple(time, rail, 1e-9, 5e-9) == pytest.approx(0.010)
    assert measure.ripple(time, 0.9 + 2 * (rail - 0.9), 1e-9, 5e-9) == pytest.approx(0.020)
    assert measure.ripple(time, rail, 2.25e-9, 2.75e-9) == pytest.approx(0.005)
    assert measure.ripple(time, rail, 0, 5e-9) == pytest.approx(0.905)
    with pytest.raises(ValueError):
        measure.ripple(time, rail, 1e-9, 6e-9)
    with pytest.raises(ValueError):
        measure.ripple(time, rail[:-1], 1e-9, 4e-9)


def test_mean_offset_weights_time():
    time = np.concatenate([np.linspace(0, 1e-9, 101), [1.01e-9, 3e-9]])
    rail = np.concatenate([np.full(101, 0.93), [0.89, 0.89]])
    expected = (0.93 * 1 + 0.91 * 0.01 + 0.89 * 1.99) / 3 - 0.9
    assert measure.mean_offset(time, rail, 0, 3e-9, 0.9) == pytest.approx(expected, abs=1e-12)
    assert measure.mean_offset(time, rail, 0.5e-9, 1.5e-9, 0.9) == pytest.approx(
        (0.93 * 0.5 + 0.91 * 0.01 + 0.89 * 0.49) - 0.9, abs=1e-12)
    with pytest.raises(ValueError):
        measure.mean_offset(time, np.where(time > 2e-9, np.nan, rail), 0, 3e-9, 0.9)


def test_energy_per_bit():
    time = np.array([0, 1, 2, 7, 11, 20]) * 1e-9
    supply = np.full(6, 1.8)

    # ngspice gives a delivering source negative current
    constant = np.full(6, -10e-3)
    assert measure.energy_per_bit(time, supply, constant, 5e-9, 15e-9, 30) == pytest.approx(6e-12)
    assert measure.energy_per_bit(time, supply, -constant, 5e-9, 15e-9, 30) == pytest.approx(-6e-12)

    rising = -(5e-3 + 5e-3 * time / 20e-9)
    assert measure.energy_per_bit(time, supply, rising, 5e-9, 15e-9, 30) == pytest.approx(4.5e-12)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, supply, constant[:-1], 5e-9, 15e-9, 30)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, supply, constant, 5e-9, 25e-9, 30)
    with pytest.raises(ValueError):
        measure.energy_per_bit(time, supply, constant, 5e-9, 15e-9, 0)


# SETTLING

def step(time, crossings, low=0.0, high=1.8, edge=20e-12):
    # Alternating steps from low whose 50% points fall on the given crossings
    volts = np.full(len(time), low)
    for index, crossing in enumerate(crossings):
        rising = np.clip((time - crossing) / edge + 0.5, 0, 1)
        volts = volts + (rising if index % 2 == 0 else -rising) * (high - low)
    return volts


def test_settling_margin():
    time = np.linspace(0, 4.2e-9, 4201)
    clock = step(time, np.array([0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0]) * 1e-9)
    first = step(time, np.array([1.2, 3.25]) * 1e-9)
    second = step(time, np.array([2.3]) * 1e-9)

    for data in ([first, second], [second, first]):
        assert measure.settling_margin(time, data, clock, "rise", 1e-9, 0.9) == pytest.approx(0.2, abs=1e-9)
        assert measure.settling_margin(time, data, clock, "fall", 1e-9, 0.9) == pytest.approx(0.7, abs=1e-9)

    late = step(time, np.array([2.45]) * 1e-9)
    assert measure.settling_margin(time, [first, late], clock, "rise", 1e-9, 0.9) == pytest.approx(0.05, abs=1e-9)
    assert measure.settling_margin(time, [first], clock, "rise", 2e-9, 0.9) == pytest.approx(0.125, abs=1e-9)


def test_settling_margin_bad_input():
    time = np.linspace(0, 4.2e-9, 4201)
    clock = step(time, np.array([0.5, 1.0, 1.5, 2.0]) * 1e-9)
    data = step(time, np.array([1.2]) * 1e-9)
    with pytest.raises(ValueError):
        measure.settling_margin(time, [data], clock, "rising", 1e-9, 0.9)
    with pytest.raises(ValueError):
        measure.settling_margin(time, [np.zeros(len(time))], clock, "rise", 1e-9, 0.9)
    with pytest.raises(ValueError):
        measure.settling_margin(time, [data[:-1]], clock, "rise", 1e-9, 0.9)
    with pytest.raises(ValueError):
        measure.settling_margin(time, [step(time, [3.0e-9])], clock, "rise", 1e-9, 0.9)


# PLOT

def test_plot_eye(tmp_path):
    symbols = prbs.prbs7_pam4_levels(130)
    time, volts = ramp_waveform(with_isi(pam4_amplitudes(symbols), 0.8, 0.05))
    path = measure.plot_eye(time, volts, UI, PREAMBLE * UI, 127, tmp_path / "eye.png", "PAM4 test eye")
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert 1000 < len(data) < 100_000
    with pytest.raises(ValueError):
        measure.plot_eye(time, volts, UI, 1e-6, 10, tmp_path / "none.png", "empty")
