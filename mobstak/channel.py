import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CHANNEL_DECK = ROOT / "benches" / "channel.sp"
UI = 500e-12
EDGE = 60e-12  # driver edge, 20% to 80%

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
"""

# FFT GRID
# The skin branches leave a tail of several nanoseconds, so the period is 50 ns to keep its wrap-around
# below 0.1% of the peak.
FFT_STEP = 20e6
FFT_STOP = 40e9
TIME_STEP = 1e-12
TRANSIENT_STOP = 20e-9


@dataclass
class PulseResponse:
    time: np.ndarray  # s, from the start of the driver pulse
    transient: np.ndarray  # V, far-end differential, 1 V differential source
    fft: np.ndarray
    step: float  # V, far-end DC level of the same source
    cursor: float  # peak sample as a share of the step
    isi: float  # sum of |samples| at UI spacing besides the cursor, as a share of the step
    normalized: np.ndarray  # FFT pulse over the step, one whole period on the TIME_STEP grid
    samples: np.ndarray  # UI-spaced samples of it through the peak
    cursor_index: int
    difference: float  # largest |transient - fft| as a share of the peak


# NGSPICE
def run_ngspice(deck_text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "channel_run.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "channel_run.log").write_text(log)
    failed = result.returncode != 0 or any(
        line.strip().lower().startswith(("error", "fatal")) for line in log.splitlines())
    if failed:
        raise RuntimeError(f"ngspice failed in {folder}:\n" + "\n".join(log.splitlines()[-20:]))
    return log


def read_wrdata(path):
    return np.loadtxt(path, skiprows=1, ndmin=2)


def _with_folder(folder, action):
    if folder is not None:
        return action(Path(folder))
    with tempfile.TemporaryDirectory(prefix="mobstak_channel_") as scratch:
        return action(Path(scratch))


def circuit(source_p, source_n, loaded):
    lines = [
        f"vsp sp 0 {source_p}",
        f"vsn sn 0 {source_n}",
        "rsp sp in_p 50",
        "rsn sn in_n 50",
        "xchannel in_p in_n out_p out_n channel",
    ]
    if loaded:
        lines += [
            "xpad_near in_p in_n pads",
            "xpad_far out_p out_n pads",
            "xterm out_p out_n rx_term",
        ]
    else:
        lines += [
            "rload_p out_p 0 50",
            "rload_n out_n 0 50",
        ]
    return lines


def deck_head(title, header):
    lines = [title]
    if header:
        lines.append(f".include {header}")
    lines.append(f".include {CHANNEL_DECK}")
    return lines


# SMALL SIGNAL
def ac_response(sweep, header=None, loaded=False, folder=None):
    """Return frequencies, far-end differential voltage per volt of differential source, and its DC value."""
    lines = deck_head("channel ac response", header)
    lines += circuit("dc 0.5 ac 0.5", "dc -0.5 ac -0.5", loaded)
    lines += [
        ".control",
        "op",
        "let gain_dc = v(out_p) - v(out_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata dc.txt gain_dc",
        f"ac {sweep}",
        "let gain = v(out_p) - v(out_n)",
        "wrdata ac.txt gain",
        ".endc",
        ".end",
    ]

    def action(path):
        run_ngspice("\n".join(lines) + "\n", path)
        dc = read_wrdata(path / "dc.txt")
        ac = read_wrdata(path / "ac.txt")
        return ac[:, 0], ac[:, 1] + 1j * ac[:, 2], float(dc[0, -1])

    return _with_folder(folder, action)


def sdd21(header=None, sweep="dec 20 10meg 10g", folder=None):
    """Differential insertion gain of package and trace in a 100 ohm differential reference system."""
    frequency, gain, _ = ac_response(sweep, header, loaded=False, folder=folder)
    return frequency, 2 * gain


def insertion_loss_db(header=None, frequency=1e9, loaded=False, folder=None):
    _, gain, _ = ac_response(f"lin 1 {frequency:g} {frequency:g}", header, loaded, folder)
    return float(-20 * np.log10(abs(2 * gain[0])))


# PULSE RESPONSE
def trapezoid_spectrum(frequency, width, edge, centre):
    """Spectrum of a unit trapezoid of 50% width `width` and linear 0-100% ramps of `edge`."""
    return width * np.sinc(frequency * width) * np.sinc(frequency * edge) * np.exp(-2j * np.pi * frequency * centre)


def pulse_source(ui, edge):
    ramp = edge / 0.6
    flat = ui - ramp
    return (f"pulse(0 0.5 0 {ramp:.4e} {ramp:.4e} {flat:.4e} 1)",
            f"pulse(0 -0.5 0 {ramp:.4e} {ramp:.4e} {flat:.4e} 1)")


def transient_pulse(ui=UI, edge=EDGE, header=None, stop=TRANSIENT_STOP, folder=None):
    source_p, source_n = pulse_source(ui, edge)
    lines = deck_head("channel pulse response", header)
    lines += circuit(source_p, source_n, loaded=True)
    lines += [
        ".control",
        f"tran {TIME_STEP:.4e} {stop:.4e} 0 {TIME_STEP:.4e}",
        "linearize v(out_p) v(out_n)",
        "let pulse = v(out_p) - v(out_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tran.txt pulse",
        ".endc",
        ".end",
    ]

    def action(path):
        run_ngspice("\n".join(lines) + "\n", path)
        data = read_wrdata(path / "tran.txt")
        return data[:, 0], data[:, 1]

    return _with_folder(folder, action)


def fft_pulse(ui=UI, edge=EDGE, header=None, folder=None):
    """Far-end pulse from the loaded .ac response, on a TIME_STEP grid over one FFT period."""
    count = int(round(FFT_STOP / FFT_STEP))
    frequency, gain, gain_dc = ac_response(f"lin {count} {FFT_STEP:g} {FFT_STOP:g}", header, loaded=True,
                                           folder=folder)
    frequency = np.concatenate(([0.0], frequency))
    gain = np.concatenate(([gain_dc], gain))
    ramp = edge / 0.6
    spectrum = gain * trapezoid_spectrum(frequency, ui, ramp, ramp / 2 + ui / 2)

    points = int(round(1 / (FFT_STEP * TIME_STEP)))
    pulse = np.fft.irfft(spectrum, n=points) * points * FFT_STEP
    time = np.arange(points) * TIME_STEP
    return time, pulse, gain_dc


def ui_samples(pulse, samples_per_ui, index):
    phase = index % samples_per_ui
    samples = pulse[phase::samples_per_ui]
    return samples, index // samples_per_ui


def pulse_response(ui=UI, edge=EDGE, header=None, folder=None):
    def action(path):
        time, fft, step = fft_pulse(ui, edge, header, path / "ac")
        transient_time, transient = transient_pulse(ui, edge, header, folder=path / "tran")
        return time, fft, step, transient_time, transient

    time, fft, step, transient_time, transient = _with_folder(folder, action)

    # common window
    window = time <= transient_time[-1]
    time = time[window]
    fft_window = fft[window]
    transient = np.interp(time, transient_time, transient)

    # cursor and ISI from the full FFT period
    samples_per_ui = int(round(ui / TIME_STEP))
    peak = int(np.argmax(fft))
    normalized = fft / step
    samples, cursor_index = ui_samples(normalized, samples_per_ui, peak)
    cursor = float(samples[cursor_index])
    isi = float(np.sum(np.abs(samples)) - abs(cursor))

    difference = float(np.max(np.abs(transient - fft_window)) / np.max(fft_window))
    return PulseResponse(time, transient, fft_window, step, cursor, isi, normalized, samples, cursor_index,
                         difference)


# PEAK DISTORTION
def peak_distortion_eye(levels_mv, pulse, samples_per_ui=1):
    """Smallest eye between adjacent levels at the best phase, by peak distortion.

    `pulse` is the response to one symbol as a share of the DC step, so a level is the far-end DC value of a long
    run of that symbol. With `samples_per_ui` above 1, every phase is tried and the best is kept.
    """
    levels = np.sort(np.asarray(levels_mv, dtype=float))
    pulse = np.asarray(pulse, dtype=float)
    best = -np.inf
    for phase in range(samples_per_ui):
        samples = pulse[phase::samples_per_ui]
        cursor_index = int(np.argmax(samples))
        cursor = samples[cursor_index]
        others = np.delete(samples, cursor_index)

        # worst ISI in each direction
        lowest = np.sum(np.minimum(levels[0] * others, levels[-1] * others))
        highest = np.sum(np.maximum(levels[0] * others, levels[-1] * others))

        eyes = (levels[1:] * cursor + lowest) - (levels[:-1] * cursor + highest)
        best = max(best, float(np.min(eyes)))
    return best


# FIGURES
def plot_loss(frequency, gain, loss_db, path):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 3.6), dpi=100)
    axes = figure.add_subplot()
    axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color="tab:blue")
    axes.plot([1e9], [-loss_db], "o", color="tab:red")
    axes.annotate(f"{-loss_db:.2f} dB at 1 GHz", (1e9, -loss_db), textcoords="offset points", xytext=(-110, -20))
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_title("Package and trace, 100 ohm differential reference")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_pulse(response, ui, path):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 3.6), dpi=100)
    axes = figure.add_subplot()
    shown = response.time <= 6e-9
    time_ns = response.time[shown] * 1e9
    axes.plot(time_ns, response.transient[shown] / response.step, color="tab:blue", label="transient")
    axes.plot(time_ns, response.fft[shown] / response.step, "--", color="tab:orange", label="FFT of .ac")

    samples_per_ui = int(round(ui / TIME_STEP))
    peak = int(np.argmax(response.fft))
    marks = np.arange(peak % samples_per_ui, len(time_ns), samples_per_ui)
    axes.plot(time_ns[marks], response.fft[shown][marks] / response.step, ".", color="black", label="UI samples")

    axes.set_xlabel("time (ns)")
    axes.set_ylabel("far end / DC step")
    axes.set_title(f"Pulse response, cursor {response.cursor:.3f}, ISI {response.isi:.3f}")
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    images = ROOT / "doc" / "img"
    images.mkdir(parents=True, exist_ok=True)

    frequency, gain = sdd21()
    loss = insertion_loss_db()
    loss_pads = insertion_loss_db(loaded=True)
    response = pulse_response()

    nrz_levels = [-450, 450]
    pam4_levels = [-450, -150, 150, 450]
    samples_per_ui = int(round(UI / TIME_STEP))

    print(f"channel_loss_db = {loss:.4f}")
    print(f"channel_loss_pads_db = {loss_pads:.4f}")
    print(f"cursor = {response.cursor:.4f}")
    print(f"isi = {response.isi:.4f}")
    print(f"transient_fft_difference = {response.difference:.5f}")
    print(f"nrz_eye_mv = {peak_distortion_eye(nrz_levels, response.samples):.1f}")
    print(f"pam4_eye_mv = {peak_distortion_eye(pam4_levels, response.samples):.1f}")
    print(f"nrz_eye_best_phase_mv = {peak_distortion_eye(nrz_levels, response.normalized, samples_per_ui):.1f}")
    print(f"pam4_eye_best_phase_mv = {peak_distortion_eye(pam4_levels, response.normalized, samples_per_ui):.1f}")

    plot_loss(frequency, gain, loss, images / "channel_loss.png")
    plot_pulse(response, UI, images / "channel_pulse.png")


if __name__ == "__main__":
    sys.exit(main())
