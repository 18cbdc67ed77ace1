import argparse
import sys
from pathlib import Path

import numpy as np

from mobstak import model
from mobstak.sim import ROOT

LANES = (("nrz", "NRZ"), ("pam", "PAM4"))
TARGET_LOG10 = -12
FLOOR_LOG10 = -60  # lowest log10 BER plotted, so that a lane far below leaves the other readable


def read_pulse(path):
    """Pulse, DC levels and time step of one lane from the file that run_corner leaves."""
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"no pulse file at {path}")
    lines = path.read_text().splitlines()
    words = lines[0].split() if lines else []
    if len(words) not in (5, 7) or words[0] != "time_step" or words[2] != "levels":
        raise model.ModelError(f"{path} does not start with a line of its time step and 2 or 4 levels")
    try:
        time_step = float(words[1])
        levels = np.array([float(word) for word in words[3:]])
        pulse = np.array([float(line) for line in lines[1:]])
    except ValueError as error:
        raise model.ModelError(f"{path} holds a value that is not a number: {error}") from None

    if not (np.isfinite(time_step) and time_step > 0):
        raise model.ModelError(f"the time step in {path} is not a positive number")
    if not np.isfinite(levels).all() or np.any(np.diff(levels) <= 0):
        raise model.ModelError(f"the levels in {path} are not finite and increasing")
    per_ui = model.UI / time_step
    if abs(per_ui - round(per_ui)) > 1e-6:
        raise model.ModelError(f"the UI is not a whole number of the time step in {path}")
    if len(pulse) < 2 * round(per_ui) or not np.isfinite(pulse).all():
        raise model.ModelError(f"{path} must hold two UI or more of finite pulse values")
    return pulse, levels, time_step


def bathtub(pulse, levels, time_step, ui=model.UI, target=TARGET_LOG10, **conditions):
    """Sampling offsets in UI from the pulse's peak across one UI, and the log10 BER at each.

    The offsets continue the lattice of those that ber_estimate tries out to half a UI either side, and end on
    both edges of the UI, so the best within a quarter UI is its answer. Where the BER at an edge is still at
    or below target, the eye reaches beyond it, and the offsets go on outwards until the BER rises above
    target or the offset is a whole UI, so that the eye opening is measured whole.
    """
    per_ui = int(round(ui / time_step))
    inner = model.ber_offsets(time_step, ui)
    first = inner.start - inner.step * ((inner.start + per_ui // 2) // inner.step)
    lattice = set(range(first, per_ui // 2 + 1, inner.step)) | {-(per_ui // 2), per_ui // 2}
    log_ber = {offset: model.ber_at_offset(pulse, levels, time_step, offset, ui, **conditions)
               for offset in sorted(lattice)}

    # eyes that reach beyond the UI
    for end, direction in ((min(lattice), -1), (max(lattice), 1)):
        while log_ber[end] <= target and abs(end) < per_ui:
            end = direction * min(abs(end) + inner.step, per_ui)
            log_ber[end] = model.ber_at_offset(pulse, levels, time_step, end, ui, **conditions)

    offsets = np.array(sorted(log_ber))
    return offsets / per_ui, np.array([log_ber[offset] for offset in offsets])


def eye_opening(offsets, log_ber, target=TARGET_LOG10):
    """Width of the span around the best offset where log10 BER is at or below target, in the offsets' unit.

    Crossings are interpolated linearly, and a span that reaches the end of the offsets stops there.
    """
    offsets = np.asarray(offsets, dtype=float)
    log_ber = np.asarray(log_ber, dtype=float)
    best = int(np.argmin(log_ber))
    if not log_ber[best] <= target:
        return 0.0

    def edge(direction):
        index = best
        while 0 <= index + direction < len(log_ber) and log_ber[index + direction] <= target:
            index += direction
        outside = index + direction
        if not 0 <= outside < len(log_ber):
            return offsets[index]
        share = (target - log_ber[index]) / (log_ber[outside] - log_ber[index])
        return offsets[index] + share * (offsets[outside] - offsets[index])
    return float(edge(1) - edge(-1))


def plot_bathtub(curves, path, title, target=TARGET_LOG10):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 3.4), dpi=80)
    axes = figure.add_subplot()
    for name, (offsets, log_ber) in curves.items():
        axes.plot(offsets, log_ber, linewidth=1.2, label=name)
    axes.axhline(target, color="black", linestyle="--", linewidth=0.8, label=f"BER 1e{target}")
    axes.set_xlabel("sampling phase from the pulse's peak (UI)")
    axes.set_ylabel("log10 BER")
    lowest = min(log_ber.min() for _, log_ber in curves.values())
    axes.set_xlim(min(-0.5, *(offsets[0] for offsets, _ in curves.values())),
                  max(0.5, *(offsets[-1] for offsets, _ in curves.values())))
    axes.set_ylim(max(lowest - 2, FLOOR_LOG10), 0)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, format="png")


def main():
    parser = argparse.ArgumentParser(description="Plot the model's BER estimate against the sampling phase.")
    parser.add_argument("folder", help="model folder of a blocks run at one corner, holding pulse_nrz.txt and "
                                       "pulse_pam.txt")
    parser.add_argument("--corner", default="", help="corner named in the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "bathtub.png"))
    arguments = parser.parse_args()

    try:
        pulses = {name: read_pulse(Path(arguments.folder) / f"pulse_{lane}.txt") for lane, name in LANES}
    except model.ModelError as error:
        sys.exit(str(error))
    curves = {name: bathtub(*pulse) for name, pulse in pulses.items()}

    corner = f" at {arguments.corner}" if arguments.corner else ""
    title = (f"Model's BER estimate{corner}, {1e3 * model.NOISE_RMS:g} mV rms noise, "
             f"{1e12 * model.JITTER_RMS:g} ps rms jitter")
    plot_bathtub(curves, arguments.out, title)
    for name, (offsets, log_ber) in curves.items():
        print(f"{name.lower()}_eye_opening_ui = {eye_opening(offsets, log_ber):.4g}")
        print(f"{name.lower()}_best_log10_ber = {log_ber.min():.4g}")


if __name__ == "__main__":
    main()
