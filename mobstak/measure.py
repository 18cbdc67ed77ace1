from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

PHASES = 128  # samples per UI across the eye's own window
SEARCH_STEPS = 32  # sampling instants tried per UI while looking for the latency
LATENCY_WINDOW = 16
ALPHABETS = {2: (0, 1), 4: (-3, -1, 1, 3)}


@dataclass(frozen=True)
class Eye:
    heights: tuple  # volts, per eye from the bottom, each at its own best phase
    widths: tuple  # UI, per eye
    best_phases: tuple  # UI after the start of the UI, per eye
    height: float  # smallest eye
    width: float
    phase: float  # UI after the start of the UI where the smallest eye is highest, where PAM4 levels are sampled
    window: float  # UI from the start of the UI to the start of the eye's own window
    profile: np.ndarray  # height at each of the window's phases, one row per eye


BITS = {2: 1, 4: 2}


class Comparison(NamedTuple):
    errors: int  # symbols decided wrong
    compared: int
    latency: int | None  # UI k is compared with reference[(latency + k) % period]
    bit_errors: int  # bits decided wrong, through the Gray map on PAM4


# EYE

def eye(time, volts, ui, start, symbols, levels):
    """Eye heights and widths from 128 phases per UI in a window centred on the eye.

    UI k starts at start + k * ui and carries symbols[k]. levels is 2 (NRZ, symbols 0 and 1)
    or 4 (PAM4, symbols -3, -1, 1, 3). The window runs from one mean crossing of the middle
    threshold to the next, and the eye of UI k may sit up to half a UI outside that UI.
    """
    alphabet = _alphabet(levels)
    symbols = _symbols(symbols, alphabet)
    time, volts = _waveform(time, volts)
    ui, start = _ui_start(ui, start)
    centre = eye_centre(time, volts, ui, start, len(symbols))

    # The crossings fix the window only to a whole UI, so the UI either side is tried as well
    best = None
    for shift in (0, -1, 1):
        window = centre - 0.5 + shift
        if not -1 <= window < 1:
            continue
        offsets = window + np.arange(PHASES) / PHASES
        if shift and not _covers(time, ui, start, len(symbols), offsets):
            continue
        table = _phase_table(time, volts, ui, start, len(symbols), offsets)
        result = _eye_from_table(table, symbols, alphabet, window)
        if best is None or result.height > best.height:
            best = result
    return best


def eye_centre(time, volts, ui, start, count):
    """Mean middle-threshold crossing of count UIs from start plus half a UI, in UI after the start of a UI.

    The threshold is the waveform's mean over those UIs, and the mean is taken around the circle of one UI.
    """
    time, volts = _waveform(time, volts)
    ui, start = _ui_start(ui, start)
    count = _count(count)
    window_time, window = _window(time, volts, start, start + count * ui)
    threshold = np.trapezoid(window, window_time) / (count * ui)
    crossings = _crossings(window_time, window, threshold, None)
    if len(crossings) < 2:
        raise ValueError("the waveform does not cross its middle threshold twice")
    phasors = np.exp(2j * np.pi * (crossings - start) / ui)
    return float((np.angle(phasors.mean()) / (2 * np.pi) + 0.5) % 1.0)


def level_means(time, volts, ui, start, symbols, levels, phase=None):
    """Mean of each level, lowest symbol first, at phase UI after the start of each UI (the eye's own unless told)."""
    alphabet = _alphabet(levels)
    symbols = _symbols(symbols, alphabet)
    if phase is None:
        phase = eye(time, volts, ui, start, symbols, levels).phase
    if not np.isfinite(phase) or not -1 <= phase < 2:
        raise ValueError("phase must lie within a UI of the symbol's own UI")
    samples = _phase_table(time, volts, ui, start, len(symbols), np.array([float(phase)]))[:, 0]
    return np.array([samples[symbols == level].mean() for level in alphabet])


def rlm(means):
    """Level separation mismatch ratio (IEEE 802.3, Clause 120D) of the means of -3, -1, +1, +3."""
    means = np.asarray(means, dtype=float)
    if means.shape != (4,) or not np.isfinite(means).all():
        raise ValueError("RLM needs four finite level means, -3 first")
    v_m3, v_m1, v_p1, v_p3 = means
    v_mid = (v_p3 + v_m3) / 2
    if not v_p3 > v_mid:
        raise ValueError("the +3 level must lie above the -3 level")
    es1 = (v_p1 - v_mid) / (v_p3 - v_mid)
    es2 = (v_mid - v_m1) / (v_mid - v_m3)
    return float(min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2))


def linear_fit_levels(samples, symbols, taps=(-2, 7)):
    """Level means of the least-squares fit sum h_j s[n - j] + c to one sample per symbol, lowest level first.

    The symbols are one whole period of a periodic pattern, so their neighbours wrap around. The fit keeps each
    level's share of the pattern's linear ISI and leaves out every departure from equally spaced levels.
    """
    samples = _array(samples, "samples")
    symbols = np.asarray(symbols, dtype=float)
    first, last = taps
    if symbols.shape != samples.shape or not np.isfinite(symbols).all():
        raise ValueError("one finite symbol per sample is needed")
    if not first <= 0 <= last or len(samples) <= 2 * (last - first + 2):
        raise ValueError("the taps must include the cursor and be far fewer than the symbols")
    columns = [np.roll(symbols, shift) for shift in range(first, last + 1)]
    design = np.column_stack(columns + [np.ones(len(samples))])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ValueError("the symbols do not determine every tap")
    weights, *_ = np.linalg.lstsq(design, samples, rcond=None)
    fit = design @ weights
    return np.array([fit[symbols == level].mean() for level in np.unique(symbols)])


def _profile(table, symbols, alphabet):
    rows = []
    for lower, upper in zip(alphabet[:-1], alphabet[1:]):
        upper_samples = table[symbols == upper]
        lower_samples = table[symbols == lower]
        if not len(upper_samples) or not len(lower_samples):
            raise ValueError(f"symbols {lower} and {upper} must both be sent to measure their eye")
        rows.append(upper_samples.min(axis=0) - lower_samples.max(axis=0))
    return np.array(rows)


def _eye_from_table(table, symbols, alphabet, window):
    profile = _profile(table, symbols, alphabet)
    best = [_peak(row) for row in profile]
    heights = tuple(float(row[index]) for row, index in zip(profile, best))
    widths = tuple(_open_span(row, index) / PHASES for row, index in zip(profile, best))
    phase = _peak(profile.min(axis=0))
    return Eye(heights=heights, widths=widths, best_phases=tuple(window + index / PHASES for index in best),
               height=min(heights), width=min(widths), phase=window + phase / PHASES, window=window,
               profile=profile)


def _peak(row):
    # A flat top is sampled at its middle rather than at its first phase
    first = last = int(np.argmax(row))
    while last < len(row) - 1 and row[last + 1] == row[first]:
        last += 1
    return (first + last) // 2


def _open_span(row, best):
    # The window holds one eye between two crossings, so the span stops at its edges and never wraps
    if row[best] <= 0:
        return 0
    first = last = best
    while first > 0 and row[first - 1] > 0:
        first -= 1
    while last < len(row) - 1 and row[last + 1] > 0:
        last += 1
    return last - first + 1


# BIT ERRORS

def compare_bits(time, volts, ui, start, count, reference, levels):
    """Symbol errors over count UIs from start, one sample per UI at the eye centre.

    reference is periodic with its own length as the period. If no rotation of it matches the
    first 16 decided symbols, every symbol counts as an error and latency is None.
    """
    alphabet = _alphabet(levels)
    reference = _symbols(reference, alphabet)
    count = _count(count)
    if count < LATENCY_WINDOW:
        raise ValueError(f"at least {LATENCY_WINDOW} symbols are needed to find the latency")
    if len(np.unique(_reference_windows(reference), axis=0)) < len(reference):
        raise ValueError(f"the reference repeats within {LATENCY_WINDOW} symbols, so latency is ambiguous")
    time, volts = _waveform(time, volts)
    centre = eye_centre(time, volts, ui, start, count)
    window = centre - 0.5
    table = _phase_table(time, volts, ui, start, count, window + np.arange(PHASES) / PHASES)

    # Latency at the crossings' centre first, then at instants further out
    steps = np.arange(SEARCH_STEPS) * PHASES // SEARCH_STEPS
    for index in sorted(steps, key=lambda step: (abs(step - PHASES // 2), step)):
        decided = _decide(table[:, index], alphabet)
        latency = _latency(decided, reference)
        if latency is not None:
            break
    else:
        return Comparison(count, count, None, count * BITS[len(alphabet)])

    # Resample at the best phase of the eye seen with that alignment. Only the UIs decided right
    # are used, because one wrong symbol closes the eye at every phase and moves its centre.
    agree = decided == _rotation(reference, latency, count)
    best = index
    if set(decided[agree]) == set(alphabet):
        best = _peak(_profile(table[agree], decided[agree], alphabet).min(axis=0))
    decided = _decide(table[:, best], alphabet)
    latency = _latency(decided, reference)
    if latency is None:
        return Comparison(count, count, None, count * BITS[len(alphabet)])
    expected = _rotation(reference, latency, count)
    errors = int(np.count_nonzero(decided != expected))
    return Comparison(errors, count, latency, _bit_errors(decided, expected))


def _bit_errors(decided, expected):
    if set(np.unique(expected)) <= {0, 1}:
        return int(np.count_nonzero(decided != expected))
    codes = {-3: 0b00, -1: 0b01, 1: 0b11, 3: 0b10}
    flips = [codes[int(a)] ^ codes[int(b)] for a, b in zip(decided, expected)]
    return int(sum(bin(flip).count("1") for flip in flips))


def _decide(samples, alphabet):
    means = np.linspace(samples.min(), samples.max(), len(alphabet))
    decisions = None
    for _ in range(100):
        thresholds = (means[:-1] + means[1:]) / 2
        new = np.searchsorted(thresholds, samples)
        if decisions is not None and np.array_equal(new, decisions):
            break
        decisions = new
        for index in range(len(alphabet)):
            if np.any(decisions == index):
                means[index] = samples[decisions == index].mean()
    return np.asarray(alphabet)[decisions]


def _reference_windows(reference):
    extended = np.resize(reference, len(reference) + LATENCY_WINDOW - 1)
    return np.lib.stride_tricks.sliding_window_view(extended, LATENCY_WINDOW)


def _latency(decided, reference):
    matches = np.flatnonzero((_reference_windows(reference) == decided[:LATENCY_WINDOW]).all(axis=1))
    return int(matches[0]) if len(matches) else None


def _rotation(reference, latency, count):
    return reference[(latency + np.arange(count)) % len(reference)]


# SUPPLIES

def ripple(time, volts, t0, t1):
    """Peak to peak over the window."""
    window = _window(time, volts, t0, t1)[1]
    return float(window.max() - window.min())


def mean_offset(time, volts, t0, t1, target):
    """Time-weighted mean over the window less target."""
    window_time, window = _window(time, volts, t0, t1)
    return float(np.trapezoid(window, window_time) / (t1 - t0) - target)


def energy_per_bit(time, volts, amps, t0, t1, bits):
    """Energy delivered by a supply source over the window per bit.

    amps is the source's own current as ngspice reports it, flowing into its + terminal, so a
    supply delivering power has negative current and the result is positive.
    """
    volts = _array(volts, "voltage")
    amps = _array(amps, "current")
    if volts.shape != amps.shape:
        raise ValueError("voltage and current differ in length")
    if not bits > 0:
        raise ValueError("bit count must be positive")
    window_time, power = _window(time, -volts * amps, t0, t1)
    return float(np.trapezoid(power, window_time) / bits)


# TIMING

def settling_margin(time, data_list, clock, edge, period, threshold):
    """Smallest time from the last data crossing to a capturing clock edge, as a share of period.

    edge is "rise" or "fall". Clock edges before the first data crossing are ignored.
    """
    time, clock = _waveform(time, clock)
    if edge not in ("rise", "fall"):
        raise ValueError('edge must be "rise" or "fall"')
    if not period > 0:
        raise ValueError("period must be positive")
    if not len(data_list):
        raise ValueError("no data signal given")

    data_crossings = np.sort(np.concatenate(
        [_crossings(time, _waveform(time, data)[1], threshold, None) for data in data_list]))
    if not len(data_crossings):
        raise ValueError("no data signal crosses the threshold")
    edges = _crossings(time, clock, threshold, edge)
    edges = edges[edges >= data_crossings[0]]
    if not len(edges):
        raise ValueError("no capturing clock edge after the first data crossing")

    last = data_crossings[np.searchsorted(data_crossings, edges, side="right") - 1]
    return float((edges - last).min() / period)


def _crossings(time, volts, threshold, edge):
    above = volts >= threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# PLOT

def plot_eye(time, volts, ui, start, count, path, title):
    """Eye diagram two UI wide and centred on the eye, one trace per UI up to count, saved as a small PNG."""
    from matplotlib.collections import LineCollection
    from matplotlib.figure import Figure

    time, volts = _waveform(time, volts)
    ui, start = _ui_start(ui, start)
    count = _count(count)
    centre = eye_centre(time, volts, ui, start, count)
    offsets = np.linspace(-1, 1, 2 * PHASES + 1)
    traces = [start + (k + centre + offsets) * ui for k in range(count)]
    traces = [instants for instants in traces if instants[0] >= time[0] and instants[-1] <= time[-1]]
    if not traces:
        raise ValueError("the waveform covers no two-UI trace")

    figure = Figure(figsize=(5, 3.4), dpi=80)
    axes = figure.add_subplot()
    lines = [np.column_stack([offsets, np.interp(instants, time, volts)]) for instants in traces]
    axes.add_collection(LineCollection(lines, linewidths=0.6, colors="tab:blue", alpha=0.25))
    axes.autoscale()
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the eye centre (UI)")
    axes.set_ylabel("differential voltage (V)")
    axes.set_title(title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, format="png")
    return path


# INPUT CHECKS

def _array(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError(f"{what} must be a flat array of two or more points")
    if not np.isfinite(values).all():
        raise ValueError(f"{what} holds NaN or infinite values")
    return values


def _waveform(time, volts):
    time = _array(time, "time")
    volts = _array(volts, "waveform")
    if time.shape != volts.shape:
        raise ValueError(f"time has {len(time)} points and the waveform {len(volts)}")
    if np.any(np.diff(time) < 0) or not time[-1] > time[0]:
        raise ValueError("time must increase")
    return time, volts


def _window(time, volts, t0, t1):
    time, volts = _waveform(time, volts)
    if not time[0] <= t0 < t1 <= time[-1]:
        raise ValueError(f"window {t0} to {t1} is not inside the waveform, {time[0]} to {time[-1]}")
    inside = (time > t0) & (time < t1)
    window_time = np.concatenate([[t0], time[inside], [t1]])
    return window_time, np.interp(window_time, time, volts)


def _ui_start(ui, start):
    if not np.isfinite(ui) or not ui > 0 or not np.isfinite(start):
        raise ValueError("unit interval must be positive and start finite")
    return float(ui), float(start)


def _count(count):
    if int(count) != count or count < 1:
        raise ValueError("symbol count must be a positive integer")
    return int(count)


def _alphabet(levels):
    if levels not in ALPHABETS:
        raise ValueError("levels must be 2 (NRZ) or 4 (PAM4)")
    return ALPHABETS[levels]


def _symbols(symbols, alphabet):
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or not len(symbols):
        raise ValueError("symbols must be a flat, non-empty sequence")
    unknown = ~np.isin(symbols, alphabet)
    if unknown.any():
        raise ValueError(f"unknown symbol {symbols[unknown][0]!r}, expected one of {alphabet}")
    return symbols.astype(int)


def _instants(ui, start, count, offsets):
    return start + (np.arange(count)[:, None] + np.asarray(offsets)[None, :]) * ui


def _covers(time, ui, start, count, offsets):
    # Allow a rounding error at the ends, as a run often stops exactly on the last sample
    instants = _instants(ui, start, count, offsets)
    slack = 1e-6 * ui
    return instants.min() >= time[0] - slack and instants.max() <= time[-1] + slack


def _phase_table(time, volts, ui, start, count, offsets):
    time, volts = _waveform(time, volts)
    ui, start = _ui_start(ui, start)
    if not _covers(time, ui, start, count, offsets):
        raise ValueError(f"the waveform, {time[0]} to {time[-1]}, does not cover {count} UIs from {start} "
                         f"with the eye's window from {min(offsets):.3f} to {max(offsets):.3f} UI")
    instants = _instants(ui, start, count, offsets)
    return np.interp(np.clip(instants, time[0], time[-1]), time, volts)
