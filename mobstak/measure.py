from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

PHASES = 32
LATENCY_WINDOW = 16
ALPHABETS = {2: (0, 1), 4: (-3, -1, 1, 3)}


@dataclass(frozen=True)
class Eye:
    heights: tuple  # volts, per eye from the bottom, each at its own best phase
    widths: tuple  # UI, per eye
    best_phases: tuple  # phase index 0..31, per eye
    height: float  # smallest eye
    width: float
    phase: int  # phase of the largest smallest-eye height, where PAM4 levels are sampled
    profile: np.ndarray  # height against phase, one row per eye


BITS = {2: 1, 4: 2}


class Comparison(NamedTuple):
    errors: int  # symbols decided wrong
    compared: int
    latency: int | None  # UI k is compared with reference[(latency + k) % period]
    bit_errors: int  # bits decided wrong, through the Gray map on PAM4


# EYE

def eye(time, volts, ui, start, symbols, levels):
    """Eye heights and widths from 32 phases per UI.

    UI k starts at start + k * ui and carries symbols[k]. levels is 2 (NRZ, symbols 0 and 1)
    or 4 (PAM4, symbols -3, -1, 1, 3).
    """
    alphabet = _alphabet(levels)
    symbols = _symbols(symbols, alphabet)
    table = _phase_table(time, volts, ui, start, len(symbols))
    return _eye_from_table(table, symbols, alphabet)


def level_means(time, volts, ui, start, symbols, levels, phase=None):
    """Mean of each level, lowest symbol first, at the given phase (the eye's own phase unless told)."""
    alphabet = _alphabet(levels)
    symbols = _symbols(symbols, alphabet)
    table = _phase_table(time, volts, ui, start, len(symbols))
    if phase is None:
        phase = _eye_from_table(table, symbols, alphabet).phase
    if not 0 <= phase < PHASES or int(phase) != phase:
        raise ValueError(f"phase must be an integer from 0 to {PHASES - 1}")
    samples = table[:, int(phase)]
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


def _eye_from_table(table, symbols, alphabet):
    rows = []
    for lower, upper in zip(alphabet[:-1], alphabet[1:]):
        upper_samples = table[symbols == upper]
        lower_samples = table[symbols == lower]
        if not len(upper_samples) or not len(lower_samples):
            raise ValueError(f"symbols {lower} and {upper} must both be sent to measure their eye")
        rows.append(upper_samples.min(axis=0) - lower_samples.max(axis=0))
    profile = np.array(rows)

    best_phases = tuple(int(np.argmax(row)) for row in profile)
    heights = tuple(float(row[phase]) for row, phase in zip(profile, best_phases))
    widths = tuple(_open_span(row, phase) / PHASES for row, phase in zip(profile, best_phases))
    return Eye(heights=heights, widths=widths, best_phases=best_phases, height=min(heights),
               width=min(widths), phase=int(np.argmax(profile.min(axis=0))), profile=profile)


def _open_span(row, best):
    if row[best] <= 0:
        return 0
    if (row > 0).all():
        return PHASES
    span = 1
    for step in (1, -1):
        phase = (best + step) % PHASES
        while row[phase] > 0:
            span += 1
            phase = (phase + step) % PHASES
    return span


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
    if len(np.unique(_windows(reference), axis=0)) < len(reference):
        raise ValueError(f"the reference repeats within {LATENCY_WINDOW} symbols, so latency is ambiguous")
    table = _phase_table(time, volts, ui, start, count)

    # Latency at mid-UI first, then at phases further out
    order = sorted(range(PHASES), key=lambda phase: (abs(phase - PHASES // 2), phase))
    for phase in order:
        decided = _decide(table[:, phase], alphabet)
        latency = _latency(decided, reference)
        if latency is not None:
            break
    else:
        return Comparison(count, count, None, count * BITS[len(alphabet)])

    # Resample at the centre of the eye seen with that alignment. Only the UIs decided right
    # are used, because one wrong symbol closes the eye at every phase and moves its centre.
    agree = decided == _rotation(reference, latency, count)
    centre = phase
    if set(decided[agree]) == set(alphabet):
        centre = _eye_from_table(table[agree], decided[agree], alphabet).phase
    decided = _decide(table[:, centre], alphabet)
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


def _windows(reference):
    extended = np.resize(reference, len(reference) + LATENCY_WINDOW - 1)
    return np.lib.stride_tricks.sliding_window_view(extended, LATENCY_WINDOW)


def _latency(decided, reference):
    matches = np.flatnonzero((_windows(reference) == decided[:LATENCY_WINDOW]).all(axis=1))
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
    """Eye diagram two UI wide, UI k and k + 1 for each k up to count, saved as a small PNG."""
    from matplotlib.collections import LineCollection
    from matplotlib.figure import Figure

    time, volts = _waveform(time, volts)
    ui, start = _ui_start(ui, start)
    count = _count(count)
    offsets = np.linspace(0, 2, 129)
    traces = [start + (k + offsets) * ui for k in range(count)]
    traces = [instants for instants in traces if instants[0] >= time[0] and instants[-1] <= time[-1]]
    if not traces:
        raise ValueError("the waveform covers no two-UI trace")

    figure = Figure(figsize=(5, 3.4), dpi=80)
    axes = figure.add_subplot()
    lines = [np.column_stack([offsets, np.interp(instants, time, volts)]) for instants in traces]
    axes.add_collection(LineCollection(lines, linewidths=0.6, colors="tab:blue", alpha=0.25))
    axes.autoscale()
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI)")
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


def _phase_table(time, volts, ui, start, count):
    time, volts = _waveform(time, volts)
    ui, start = _ui_start(ui, start)
    instants = start + (np.arange(count)[:, None] + np.arange(PHASES)[None, :] / PHASES) * ui

    # Allow a rounding error at the ends, as a run often stops exactly on the last sample
    slack = 1e-6 * ui
    if instants[0, 0] < time[0] - slack or instants[-1, -1] > time[-1] + slack:
        raise ValueError(f"the waveform, {time[0]} to {time[-1]}, does not cover {count} UIs from {start}")
    return np.interp(np.clip(instants, time[0], time[-1]), time, volts)
