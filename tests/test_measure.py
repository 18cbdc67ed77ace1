import numpy as np
import pytest

from mobstak import measure, prbs

UI = 500e-12
RISE = 0.2  # UI
PREAMBLE = 4
COUNT = 127
NRZ_SWING = 0.45
PAM4_LEVELS = {-3: -0.45, -1: -0.15, 1: 0.15, 3: 0.45}
STEP = 1 / 128


# SYNTHETIC WAVEFORMS

def edge_waveform(values, delay=0.0, rise=RISE, jitter=None):
    # The edge into UI k starts at (k + delay + jitter[k]) UI and ramps linearly from the previous value over
    # rise UI, then holds. Breakpoints only, so the time step is far from uniform.
    jitter = np.zeros(len(values)) if jitter is None else jitter
    time, volts = [], []
    previous = values[0]
    for k, value in enumerate(values):
        edge = (k + delay + jitter[k]) * UI
        time += [edge, edge + rise * UI]
        volts += [previous, value]
        previous = value
    return np.array(time), np.array(volts)


def periodic_jitter(count, late):
    # Edge k is late by 0, late or late / 2.5 UI, repeating within the PRBS7 period so every UI sees each
    return np.array([(0, late, late / 2.5)[(k % 127) % 3] for k in range(count)])


def with_isi(amplitudes, cursor, post_cursor):
    amplitudes = np.asarray(amplitudes, dtype=float)
    previous = np.concatenate([[amplitudes[0]], amplitudes[:-1]])
    return cursor * amplitudes + post_cursor * previous


def nrz_amplitudes(symbols):
    return np.where(np.asarray(symbols) == 1, NRZ_SWING, -NRZ_SWING)


def pam4_amplitudes(symbols, levels=PAM4_LEVELS):
    return np.array([levels[symbol] for symbol in symbols])


def sent(levels, count=COUNT + 2 * PREAMBLE):
    return prbs.prbs7_bits(count) if levels == 2 else prbs.prbs7_pam4_levels(count)


def amplitudes_of(symbols, levels):
    return nrz_amplitudes(symbols) if levels == 2 else pam4_amplitudes(symbols)


def measured(symbols, time, volts, levels, start=PREAMBLE * UI):
    return measure.eye(time, volts, UI, start, symbols[PREAMBLE:PREAMBLE + COUNT], levels)


def resampled(time, volts, points_per_ui=64):
    fine = np.arange(int(time[0] / UI * points_per_ui) + 1, int(time[-1] / UI * points_per_ui)) * UI / points_per_ui
    return fine, np.interp(fine, time, volts)


# NRZ EYE

def test_nrz_eye_known_answer():
    # Worst pairs open at 0.5625 of the latest ramp and close at 0.5 of the earliest next ramp
    late = 0.25
    symbols = sent(2)
    time, volts = edge_waveform(with_isi(nrz_amplitudes(symbols), 0.8, 0.1), jitter=periodic_jitter(len(symbols), late))
    result = measured(symbols, time, volts, 2)

    assert result.height == pytest.approx(2 * NRZ_SWING * (0.8 - 0.1), abs=1e-12)
    assert result.heights == (result.height,)
    opens, closes = late + 0.5625 * RISE, 1 + 0.5 * RISE
    assert result.width == pytest.approx(closes - opens, abs=STEP)
    assert result.profile.shape == (1, measure.PHASES)

    # The best phase is the middle of the flat top, from the latest ramp's end to the next earliest edge
    assert result.phase == pytest.approx((late + RISE + 1) / 2, abs=STEP)
    assert result.best_phases == (result.phase,)
    assert result.window <= opens and result.window + 1 >= closes


@pytest.mark.parametrize("late", [0.2, 0.2 + 1 / 256, 0.2 + 1 / 128, 0.3, 0.5])
def test_nrz_eye_width_resolution(late):
    symbols = sent(2)
    time, volts = edge_waveform(nrz_amplitudes(symbols), jitter=periodic_jitter(len(symbols), late))
    result = measured(symbols, time, volts, 2)
    assert result.width == pytest.approx(1 - late, abs=STEP)
    assert result.height == pytest.approx(2 * NRZ_SWING, abs=1e-12)


def test_nrz_eye_closed_by_a_swapped_symbol():
    symbols = sent(2)
    time, volts = edge_waveform(with_isi(nrz_amplitudes(symbols), 0.8, 0.1))
    labels = symbols.copy()
    labels[PREAMBLE + 50] ^= 1
    result = measured(labels, time, volts, 2)
    assert result.height <= 0 and result.width == 0


# EYE ACROSS THE GRID EDGE
# The eye's centre sits near 0.73 UI at delay 0, so these delays move it past both ends of the UI

DELAYS = [-1.15, -0.95, -0.75, -0.6, -0.4, -0.25, -0.1, 0.1, 0.2, 0.3, 0.45, 0.6, 0.7]


@pytest.fixture(scope="module", params=[2, 4])
def jittered(request):
    levels = request.param
    symbols = sent(levels)
    values = with_isi(amplitudes_of(symbols, levels), 0.8, 0.05)
    jitter = periodic_jitter(len(symbols), 0.25)
    reference = measured(symbols, *edge_waveform(values, jitter=jitter), levels)
    return levels, symbols, values, jitter, reference


@pytest.mark.parametrize("delay", DELAYS)
def test_eye_is_the_same_across_the_grid_edge(jittered, delay):
    levels, symbols, values, jitter, reference = jittered
    result = measured(symbols, *edge_waveform(values, delay=delay, jitter=jitter), levels)
    assert result.heights == pytest.approx(reference.heights, abs=1e-12)
    assert result.widths == reference.widths
    assert result.phase == pytest.approx(reference.phase + delay, abs=1e-9)
    assert result.window == pytest.approx(reference.window + delay, abs=1e-9)


def test_eye_across_the_grid_edge_has_its_full_width(jittered):
    levels, symbols, values, jitter, reference = jittered
    assert 0.6 < reference.width < 0.75
    assert reference.height > 0.1


def test_eye_centre_moves_with_the_waveform():
    symbols = sent(2)
    values = nrz_amplitudes(symbols)
    for delay in (0.0, 0.2, 0.45):
        centre = measure.eye_centre(*edge_waveform(values, delay=delay), UI, PREAMBLE * UI, COUNT)
        assert centre == pytest.approx((0.5 * RISE + 0.5 + delay) % 1, abs=1e-9)
    centre = measure.eye_centre(*edge_waveform(values, delay=0.45), UI, (PREAMBLE + 0.5) * UI, COUNT)
    assert centre == pytest.approx(0.1 + 0.45, abs=1e-9)


# PAM4 EYE

def test_pam4_eyes_known_answer():
    # Each worst pair opens at 0.75 of its ramp and closes at 0.25 of the next ramp
    rise = 0.6
    symbols = sent(4)
    time, volts = edge_waveform(pam4_amplitudes(symbols), rise=rise)
    result = measured(symbols, time, volts, 4)

    assert result.heights == pytest.approx((0.3, 0.3, 0.3), abs=1e-12)
    width = 1 - 0.5 * rise
    assert result.widths == pytest.approx((width, width, width), abs=STEP)
    assert result.profile.shape == (3, measure.PHASES)
    assert result.phase == pytest.approx((rise + 1) / 2, abs=STEP)


@pytest.mark.parametrize("levels, smallest", [
    ({-3: -0.45, -1: -0.2, 1: 0.1, 3: 0.45}, 0),
    ({-3: -0.45, -1: -0.1, 1: 0.2, 3: 0.45}, 2),
])
def test_pam4_eyes_with_isi(levels, smallest):
    cursor, post_cursor, swing = 0.8, 0.05, 0.45
    symbols = sent(4)
    time, volts = edge_waveform(with_isi(pam4_amplitudes(symbols, levels), cursor, post_cursor))
    result = measured(symbols, time, volts, 4)

    spacings = np.diff([levels[symbol] for symbol in (-3, -1, 1, 3)])
    heights = cursor * spacings - 2 * post_cursor * swing
    assert result.heights == pytest.approx(tuple(heights), abs=1e-12)
    assert result.height == pytest.approx(0.155, abs=1e-12)
    assert int(np.argmin(result.heights)) == smallest
    assert int(np.argmin(result.widths)) == smallest
    assert result.width == min(result.widths)
    assert 0.7 < result.width < max(result.widths) < 1


def test_pam4_level_means_and_rlm():
    outer, inner = 0.45 * 200 / 210, 0.15 * 200 / 190
    levels = {-3: -outer, -1: -inner, 1: inner, 3: outer}
    symbols = sent(4)
    time, volts = edge_waveform(0.9 + pam4_amplitudes(symbols, levels))
    labels = symbols[PREAMBLE:PREAMBLE + COUNT]
    means = measure.level_means(time, volts, UI, PREAMBLE * UI, labels, 4)

    assert means == pytest.approx([0.9 - outer, 0.9 - inner, 0.9 + inner, 0.9 + outer], abs=1e-12)
    assert measure.rlm(means) == pytest.approx(17 / 19, abs=1e-12)
    assert measured(symbols, time, volts, 4).phase == pytest.approx(0.6, abs=STEP)

    # Inside the ramp the means are pulled towards the previous symbols
    assert not np.allclose(measure.level_means(time, volts, UI, PREAMBLE * UI, labels, 4, phase=0.05), means)
    with pytest.raises(ValueError):
        measure.level_means(time, volts, UI, PREAMBLE * UI, labels, 4, phase=np.nan)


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

def sent_waveform(reference, latency, count, flips=(), shift=None, delay=0.0):
    period = len(reference)
    symbols = reference[(latency - PREAMBLE + np.arange(count + PREAMBLE + 2)) % period].copy()
    for index in flips:
        symbols[PREAMBLE + index] = shift(symbols[PREAMBLE + index])
    if shift is None or set(np.unique(reference)) == {0, 1}:
        amplitudes = nrz_amplitudes(symbols)
    else:
        amplitudes = pam4_amplitudes(symbols)
    return edge_waveform(with_isi(amplitudes, 0.8, 0.05), delay=delay)


def test_compare_nrz_errors_and_latency():
    reference = prbs.prbs7_bits(127)
    flips = (40, 41, 90)
    time, volts = sent_waveform(reference, 37, 127, flips, shift=lambda bit: 1 - bit)
    assert measure.compare_bits(time, volts, UI, PREAMBLE * UI, 127, reference, 2) == (3, 127, 37, 3)

    # Starting one UI later is a latency one larger
    assert measure.compare_bits(time, volts, UI, (PREAMBLE + 1) * UI, 127, reference, 2) == (3, 127, 38, 3)


@pytest.mark.parametrize("offset, latency", [
    (0.0, 37), (0.3, 37), (0.55, 37), (0.7, 38), (-0.3, 37), (-0.5, 36), (-0.7, 36)])
def test_compare_latency_follows_the_eye_centre(offset, latency):
    # The eye sits at 0.6 UI, so UI k is the one whose eye centre lies inside it
    reference = prbs.prbs7_bits(127)
    time, volts = sent_waveform(reference, 37, 127)
    start = (PREAMBLE + offset) * UI
    assert measure.compare_bits(time, volts, UI, start, 120, reference, 2) == (0, 120, latency, 0)


def test_compare_samples_at_the_eye_centre():
    # The eye sits at 0.85 UI. A glitch at mid-UI is inside the eye but away from its centre.
    reference = prbs.prbs7_bits(127)
    time, volts = resampled(*sent_waveform(reference, 37, 127, delay=0.25))
    for middle, errors in ((0.5, 0), (0.85, 1)):
        glitch = np.abs(time / UI - (PREAMBLE + 61 + middle)) <= 0.06
        flipped = np.where(glitch, -volts, volts)
        result = measure.compare_bits(time, flipped, UI, PREAMBLE * UI, 127, reference, 2)
        assert result == (errors, 127, 37, errors)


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
    with pytest.raises(ValueError, match="cross"):
        measure.compare_bits(time, np.full(len(time), 0.3), UI, PREAMBLE * UI, 127, reference, 2)


# EYE BAD INPUT

def test_eye_bad_input():
    symbols = sent(2)
    labels = symbols[PREAMBLE:PREAMBLE + COUNT]
    time, volts = edge_waveform(nrz_amplitudes(symbols))
    with pytest.raises(ValueError, match="inside the waveform"):
        measure.eye(time, volts, UI, (PREAMBLE + 8) * UI, labels, 2)
    # The last eye ends 0.1 UI after the last compared UI, past the end of the waveform
    fine_time, fine_volts = resampled(time, volts)
    short = fine_time <= (PREAMBLE + COUNT + 0.05) * UI
    with pytest.raises(ValueError, match="cover"):
        measure.eye(fine_time[short], fine_volts[short], UI, PREAMBLE * UI, labels, 2)
    assert measure.eye(fine_time, fine_volts, UI, PREAMBLE * UI, labels, 2).width > 0.9
    with pytest.raises(ValueError):
        measure.eye(time[:-1], volts, UI, PREAMBLE * UI, labels, 2)
    with pytest.raises(ValueError):
        measure.eye(time, np.where(time > 10e-9, np.nan, volts), UI, PREAMBLE * UI, labels, 2)
    with pytest.raises(ValueError, match="cross"):
        measure.eye(time, np.full(len(time), 0.3), UI, PREAMBLE * UI, labels, 2)
    with pytest.raises(ValueError, match="unknown symbol"):
        measure.eye(time, volts, UI, PREAMBLE * UI, labels * 3 - 1, 2)
    with pytest.raises(ValueError):
        measure.eye(time, volts, UI, PREAMBLE * UI, labels, 3)
    with pytest.raises(ValueError):
        measure.eye(time, volts, UI, PREAMBLE * UI, np.ones(COUNT, dtype=int), 2)
    with pytest.raises(ValueError):
        measure.eye(time, volts, -UI, PREAMBLE * UI, labels, 2)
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
    time, volts = edge_waveform(with_isi(pam4_amplitudes(symbols), 0.8, 0.05))
    path = measure.plot_eye(time, volts, UI, 2 * UI, 127, tmp_path / "eye.png", "PAM4 test eye")
    data = path.read_bytes()
    assert data.startswith(b"\x89PNG")
    assert 1000 < len(data) < 100_000
    with pytest.raises(ValueError):
        measure.plot_eye(time, volts, UI, 1e-6, 10, tmp_path / "none.png", "empty")


# LINEAR FIT OF THE LEVELS

def test_linear_fit_recovers_levels_with_pattern_isi():
    symbols = prbs.prbs7_pam4_levels(127).astype(float)
    samples = 0.15 * symbols + 0.02 * np.roll(symbols, 1) - 0.005 * np.roll(symbols, -1) + 0.01
    previous, following = np.roll(symbols, 1), np.roll(symbols, -1)
    expected = [0.15 * level + 0.02 * previous[symbols == level].mean()
                - 0.005 * following[symbols == level].mean() + 0.01 for level in (-3, -1, 1, 3)]
    assert measure.linear_fit_levels(samples, symbols) == pytest.approx(expected, abs=1e-12)


def test_linear_fit_leaves_out_a_bent_level():
    symbols = prbs.prbs7_pam4_levels(127).astype(float)
    for level, shift in ((1, 0.004), (-1, -0.004)):
        samples = 0.15 * symbols + shift * (symbols == level)
        means = [samples[symbols == each].mean() for each in (-3, -1, 1, 3)]
        assert measure.rlm(means) == pytest.approx(1 - 3 * 0.004 / 0.45, abs=1e-12)
        assert measure.rlm(measure.linear_fit_levels(samples, symbols)) > 0.995


@pytest.mark.parametrize("samples, symbols, taps", [
    ([float("nan")] + [0.0] * 126, None, (-2, 7)),
    ([0.0] * 126, None, (-2, 7)),
    (None, None, (1, 7)),
    (None, None, (-80, 80)),
])
def test_linear_fit_fails_on_bad_input(samples, symbols, taps):
    pattern = prbs.prbs7_pam4_levels(127).astype(float)
    samples = 0.15 * pattern if samples is None else samples
    with pytest.raises(ValueError):
        measure.linear_fit_levels(samples, pattern if symbols is None else symbols, taps)
