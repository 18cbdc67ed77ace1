import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mobstak import measure, prbs, zqcells
from mobstak.sim import ROOT, SPICEINIT, run_ngspice

UI = 500e-12
STEPS = 50  # far-end points per UI
TAPS = 64  # pulse length in UI
PRE_CURSOR_UI = 2
LEG_ORDER = ("nrz_up", "nrz_dn", "hsd_up", "hsd_dn", "lsd_src", "lsd_snk")
RAILS = ("vm", "vr1", "vr2")
STATUS_BITS = ("done", "busy", "ref_low", "ref_high", "timeout")  # zq_status from bit 0, zq_end follows LEG_ORDER
COMPARED = 508  # four PRBS7 periods per lane
LANE_COMPARED = 127  # symbols per lane that bench lane compares
LANE_FIRST_INDEX = 5  # PRBS7 symbol that opens bench lane's window at ss_hot, counted from the reset

# CALIBRATION ASSUMPTIONS OF THE NOMINAL SET
# The logic bench runs at no corner, so its reference window, shorted pin current and comparator offset are
# assumed: plus and minus 15% of the 1.125 mA nominal zq current, 5 mA, and a 2 sigma offset of 1.5 mV. At a
# corner they are measured on zq_bias and the comparator (mobstak.zqcells).
ZQ_WINDOW = 0.15
ZQ_SHORT_AMP = 5e-3
COMPARATOR_OFFSET = 3e-3

# BER ESTIMATE CONDITIONS
NOISE_RMS = 2e-3
JITTER_RMS = 10e-12

MODEL_RTL = ["model/tx_model.sv"]
LOGIC_RTL = ["rtl/prbs_gen.sv", "rtl/gearbox.sv", "rtl/regs.sv", "rtl/zq_seq.sv", "rtl/tx_logic.sv"]


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    vdd: float
    legs: dict  # (leg, code) -> ohm at the leg's service point
    channel_series: float  # ohm, DC resistance of package and trace, both lines
    rail_dc: tuple  # V, VM, VR1, VR2
    rail_ohm: tuple  # peak output impedance of each regulator
    rail_tau: tuple  # s, that impedance times the regulator's decoupling
    rail_loop_tau: tuple  # s, from the impedance's lower -3 dB corner, where the loop takes up a load change
    pulse: np.ndarray  # 2 x TAPS x STEPS, far-end pulse of the NRZ and PAM4 lanes as a share of the DC step
    sample_step: int
    symbol_loads: dict = None  # PAM4 symbol -> (VM, VR1, VR2) load in A, from the stack's DC deck
    charges: dict = None  # rail -> (C per PAM4 transition by (from, to), C per NRZ edge by new bit)
    zq_low_amp: float = None  # zq current below which the reference check flags ref_low
    zq_high_amp: float = None
    zq_short_amp: float = None  # zq current of a shorted pin
    comparator_offset: float = None  # V, added to the comparator's input before its decision


# PULSE
def pulse_table(normalized, time_step, ui=UI, steps=STEPS, taps=TAPS, pre=PRE_CURSOR_UI):
    """Resample a periodic pulse on a fine grid to taps x steps, peak at tap pre and the middle step."""
    normalized = np.asarray(normalized, dtype=float)
    if normalized.ndim != 1 or not np.isfinite(normalized).all():
        raise ValueError("the pulse must be a flat, finite array")
    stride = ui / steps / time_step
    if abs(stride - round(stride)) > 1e-6:
        raise ValueError("a model step must be a whole number of pulse samples")
    stride = int(round(stride))
    if taps * steps * stride > len(normalized):
        raise ValueError("the pulse is shorter than the model's taps")
    peak = int(np.argmax(normalized))
    first = peak - (pre * steps + steps // 2) * stride
    index = (first + stride * np.arange(taps * steps)) % len(normalized)
    return normalized[index].reshape(taps, steps)


# REGULATOR OUTPUT IMPEDANCE
# The three regulators run at their DC loads (S1's default current from VR1 to VR2), and a 1 A AC current on
# each output in turn gives its impedance. The decoupling comes from the impedance at 2 GHz, and the loop's
# recovery from the frequency below the peak where the impedance has fallen to 1/sqrt(2) of it.
def regulator_deck(env):
    vdd = env["vdd"]
    lines = [f"* regulator output impedance at {env['name']}", f".include {env['header']}",
             f".include {env['netlist']}", f".include {ROOT / 'spice/regulators.sp'}",
             f"vdd vdd 0 {vdd}", "iref vdd iref 10u",
             "xreg iref 0 0 vdd vm vr1 vr2 vdd 0 regulators",
             "iload vr1 vr2 1.5m",
             "ivm 0 vm dc 0 ac 0", "ivr1 0 vr1 dc 0 ac 0", "ivr2 0 vr2 dc 0 ac 0",
             f".nodeset v(vm)={vdd / 2:.6f} v(vr1)={vdd / 3:.6f} v(vr2)={vdd / 6:.6f}",
             ".control", "op",
             "echo rail_dc $&v(vm) $&v(vr1) $&v(vr2)"]
    for rail in RAILS:
        lines += [f"alter i{rail} ac=1", "ac dec 20 1k 2g", f"let zout = mag(v({rail}))",
                  "let zpeak = vecmax(zout)", "let zlow = zout[0]", "let zhigh = zout[length(zout) - 1]",
                  f"echo zout {rail} $&zlow $&zpeak $&zhigh", "let zcorner = zpeak / sqrt(2)",
                  "meas ac loop_corner when zout=zcorner rise=1", f"echo zloop {rail} $&loop_corner",
                  f"alter i{rail} ac=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def regulator_parameters(env):
    folder = env["folder"] / "model_regulators"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "regulators.sp"
    deck.write_text(regulator_deck(env))
    run_ngspice(deck)
    return read_regulator_log(deck.with_suffix(".log").read_text())


def read_regulator_log(text):
    """Rail DC values, peak impedances, decoupling and loop time constants from the deck's echo lines."""
    rail_dc, peaks, taus, loop_taus = None, {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["rail_dc"] and len(words) == 4:
            rail_dc = tuple(float(word) for word in words[1:])
        elif words[:1] == ["zout"] and len(words) == 5 and words[1] in RAILS:
            low, peak, high = (float(word) for word in words[2:])
            if not (0 < low <= peak and high > 0):
                raise ModelError(f"impedance of {words[1]} is not physical: {low}, {peak}, {high} ohm")
            peaks[words[1]] = peak
            taus[words[1]] = peak / (2 * math.pi * 2e9 * high)
        elif words[:1] == ["zloop"] and len(words) == 3 and words[1] in RAILS:
            corner = float(words[2])
            if not corner > 0:
                raise ModelError(f"loop corner of {words[1]} is not physical: {corner} Hz")
            loop_taus[words[1]] = 1 / (2 * math.pi * corner)
    if rail_dc is None or set(peaks) != set(RAILS) or set(loop_taus) != set(RAILS):
        raise ModelError("the regulator deck gave no DC values, impedance or loop corner for every rail")
    for rail in RAILS:
        if not loop_taus[rail] > taus[rail]:
            raise ModelError(f"the loop corner of {rail} lies above its decoupling pole")
    return (rail_dc, tuple(peaks[rail] for rail in RAILS), tuple(taus[rail] for rail in RAILS),
            tuple(loop_taus[rail] for rail in RAILS))


# NOMINAL SET
# The logic bench runs at no corner. Its legs are ideal conductances with 50 ohm at code 7 and an LSB of
# 4.2%, its rails sit at their targets and both lanes take the channel model's own pulse.
def nominal_parameters(pulse, vdd=1.8):
    legs = {}
    for leg in LEG_ORDER:
        for code in range(16):
            legs[leg, code] = 1 / (0.02 * (1 + 0.042 * (code - 7)))
    nominal_zq = vdd / 8 / 200
    return Parameters(vdd=vdd, legs=legs, channel_series=4.82, rail_dc=(vdd / 2, vdd / 3, vdd / 6),
                      rail_ohm=(2.0, 2.0, 2.0), rail_tau=(1e-9, 1e-9, 1e-9), rail_loop_tau=(100e-9, 100e-9, 100e-9),
                      pulse=np.stack([pulse, pulse]), sample_step=STEPS // 2,
                      zq_low_amp=nominal_zq * (1 - ZQ_WINDOW), zq_high_amp=nominal_zq * (1 + ZQ_WINDOW),
                      zq_short_amp=ZQ_SHORT_AMP, comparator_offset=COMPARATOR_OFFSET)


# PARAMETER FILE
def write_parameters(path, parameters):
    calibration = {name: getattr(parameters, name)
                   for name in ("zq_low_amp", "zq_high_amp", "zq_short_amp", "comparator_offset")}
    missing = [name for name, value in calibration.items() if value is None or not math.isfinite(value)]
    if missing:
        raise ModelError(f"the model's parameters hold no {', '.join(missing)}")
    lines = [f"vdd 0 0 {parameters.vdd:.9g}", f"channel_series 0 0 {parameters.channel_series:.9g}",
             f"steps 0 0 {STEPS}", f"taps 0 0 {np.shape(parameters.pulse)[1]}",
             f"sample_step 0 0 {parameters.sample_step}"]
    lines += [f"{name} 0 0 {value:.9g}" for name, value in calibration.items()]
    rails = zip(parameters.rail_dc, parameters.rail_ohm, parameters.rail_tau, parameters.rail_loop_tau)
    for index, (dc, ohm, tau, loop_tau) in enumerate(rails):
        lines += [f"rail_dc {index} 0 {dc:.9g}", f"rail_ohm {index} 0 {ohm:.9g}", f"rail_tau {index} 0 {tau:.9g}",
                  f"rail_loop_tau {index} 0 {loop_tau:.9g}"]
    for index, leg in enumerate(LEG_ORDER):
        lines += [f"leg {index} {code} {parameters.legs[leg, code]:.9g}" for code in range(16)]
    # symbols indexed by their {msb, lsb}
    gray = {int(level): index for index, level in enumerate(prbs.GRAY_LEVELS)}
    if parameters.symbol_loads:
        for level, index in gray.items():
            lines += [f"symbol_load {rail} {index} {load:.9g}"
                      for rail, load in enumerate(parameters.symbol_loads[f"{level:+d}"])]
    if parameters.charges:
        for index, rail in enumerate(RAILS):
            pam_charges, nrz_charges = parameters.charges[rail]
            lines += [f"transition_charge {index} {4 * gray[first] + gray[second]} {charge:.9g}"
                      for (first, second), charge in pam_charges.items()]
            lines += [f"nrz_charge {index} {bit} {charge:.9g}" for bit, charge in nrz_charges.items()]
    pulses = np.asarray(parameters.pulse, dtype=float)
    if pulses.ndim != 3 or len(pulses) != 2:
        raise ModelError("the model needs one pulse table for each lane")
    for lane, table in enumerate(pulses):
        lines += [f"pulse {index} {lane} {value:.9g}" for index, value in enumerate(table.ravel())]
    Path(path).write_text("\n".join(lines) + "\n")


# RUNNING THE MODEL
def compile_model(folder, top, extra=()):
    """Build a bench of the model with Verilator and return the path of its binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / source) for source in LOGIC_RTL + MODEL_RTL + list(extra)]
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        raise ModelError(f"model sources missing: {', '.join(missing)}")
    work = folder / f"obj_{top}"
    binary = work / top
    if binary.exists():
        binary.unlink()
    result = subprocess.run(["verilator", "--binary", "--timing", "--timescale", "1ps/1fs", "--build-jobs", "1",
                             "-Wno-ZERODLY", "--top-module", top, "--Mdir", str(work), "-o", top, *sources],
                            capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"Verilator failed on {top}:\n{result.stderr[-3000:]}")
    return binary


def run_model(folder, binary, plusargs=()):
    """Run a compiled bench in folder and return its `name = number` figures."""
    result = subprocess.run([str(Path(binary).resolve()), *[f"+{argument}" for argument in plusargs]],
                            cwd=folder, capture_output=True, text=True)
    (Path(folder) / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "%Error" in result.stdout + result.stderr:
        raise ModelError(f"the model failed, see {Path(folder) / 'model.log'}:\n" + result.stdout[-2000:])
    return read_figures(result.stdout)


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                continue
    return figures


def read_wave(path):
    """Time and far-end NRZ and PAM4 waveforms from the model's wave file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model waveform at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "nrz_far", "pam_far"]:
        raise ModelError(f"{path} does not start with the model's header line")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise ModelError(f"{path} holds a value that is not a number: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3:
        raise ModelError(f"{path} must hold two or more rows of three numbers")
    if not np.isfinite(data).all():
        raise ModelError(f"{path} holds NaN or infinite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"time in {path} does not increase")
    return data[:, 0], data[:, 1], data[:, 2]


# EYES OF THE MODEL
def far_end_figures(time, nrz, pam, start, count=COMPARED):
    """Eye heights and RLM of the model's far end, measured as the transistor lane's.

    The waveform must reach a UI beyond both ends of the count UIs from start, because the eye's own window
    may sit up to half a UI outside them.
    """
    nrz_reference = prbs.prbs7_bits(127)
    pam_reference = prbs.prbs7_pam4_levels(127)
    nrz_result = measure.compare_bits(time, nrz, UI, start, count, nrz_reference, 2)
    pam_result = measure.compare_bits(time, pam, UI, start, count, pam_reference, 4)
    if nrz_result.latency is None or pam_result.latency is None:
        raise ModelError("the model's far end does not align with PRBS7")
    nrz_sent = np.resize(np.roll(nrz_reference, -nrz_result.latency), count)
    pam_sent = np.resize(np.roll(pam_reference, -pam_result.latency), count)
    nrz_eye = measure.eye(time, nrz, UI, start, nrz_sent, 2)
    pam_eye = measure.eye(time, pam, UI, start, pam_sent, 4)
    means = measure.level_means(time, pam, UI, start, pam_sent, 4, pam_eye.phase)
    return {
        "model_nrz_eye_height_mv": 1e3 * nrz_eye.height,
        "model_pam4_eye_height_mv": 1e3 * pam_eye.height,
        "model_nrz_eye_width_ui": nrz_eye.width,
        "model_pam4_eye_width_ui": pam_eye.width,
        "model_rlm": measure.rlm(means),
        "model_bit_errors": nrz_result.bit_errors + pam_result.bit_errors,
    }


def lane_window_start(time, pam, first_index=LANE_FIRST_INDEX, ui=UI):
    """Start of the UI that carries PRBS7 symbol first_index, on a PAM4 far end that starts from reset.

    The far end must start on the reset symbol's level. Where it first moves by half of that level, PRBS7 has
    begun from its seed, and the alignment found there with PRBS7 counts the symbols since the seed.
    """
    time = np.asarray(time, dtype=float)
    pam = np.asarray(pam, dtype=float)
    if time.ndim != 1 or time.shape != pam.shape or len(time) < 2 or not np.isfinite(pam).all():
        raise ModelError("the far end must be two finite, flat arrays of one length")
    if not 0 <= first_index < 127:
        raise ModelError("first_index must name one of the 127 PRBS7 symbols")
    reset = pam[0]
    if not abs(reset) > 0:
        raise ModelError("the PAM4 far end does not start on the reset level")
    moved = np.flatnonzero(np.abs(pam - reset) > abs(reset) / 2)
    if not len(moved):
        raise ModelError("the PAM4 far end never leaves the reset level")
    start = float(time[moved[0]])
    result = measure.compare_bits(time, pam, ui, start, LANE_COMPARED, prbs.prbs7_pam4_levels(127), 4)
    if result.latency is None:
        raise ModelError("the far end after reset does not align with PRBS7")
    return start + (first_index - result.latency) * ui


def lane_figures(folder, first_index):
    """The model's far-end figures over the symbols that bench lane compared, from the waveform in folder."""
    time, nrz, pam = read_wave(Path(folder) / "model_wave.txt")
    return far_end_figures(time, nrz, pam, lane_window_start(time, pam, first_index), LANE_COMPARED)


# BER ESTIMATE
def isi_distribution(taps, levels, resolution):
    """Probability of each ISI value on a grid of the given resolution, every level equally likely."""
    levels = np.asarray(levels, dtype=float)
    grid_offset = 0
    distribution = np.ones(1)
    for tap in np.asarray(taps, dtype=float):
        shifts = np.round(levels * tap / resolution).astype(int)
        low = shifts.min()
        kernel = np.zeros(shifts.max() - low + 1)
        np.add.at(kernel, shifts - low, 1 / len(levels))
        distribution = np.convolve(distribution, kernel)
        grid_offset += low
    values = (grid_offset + np.arange(len(distribution))) * resolution
    return values, distribution


def log_q(x):
    """Natural log of the Gaussian tail Q(x), fractional error of Q below 1.2e-7 (Chebyshev fit of erfc).

    The fit is kept in log form, so tails far below the smallest double stay exact.
    """
    x = np.asarray(x, dtype=float)
    z = np.abs(x) / math.sqrt(2)
    t = 1 / (1 + 0.5 * z)
    polynomial = 0.17087277
    for coefficient in (-0.82215223, 1.48851587, -1.13520398, 0.27886807, -0.18628806, 0.09678418,
                        0.37409196, 1.00002368, -1.26551223):
        polynomial = coefficient + t * polynomial
    log_tail = math.log(0.5) + np.log(t) - z * z + polynomial
    return np.where(x >= 0, log_tail, np.log1p(-np.exp(log_tail)))


def _log_sum(values):
    values = np.asarray(values, dtype=float)
    top = values.max()
    return float(top + np.log(np.exp(values - top).sum())) if np.isfinite(top) else top


def ber_at_offset(pulse, levels, time_step, offset, ui=UI, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS,
                  resolution=0.05e-3):
    """Statistical bit error ratio when sampling offset pulse samples after the pulse's peak, as log10.

    pulse is the far-end response to one symbol of unit level on a grid of time_step, periodic over its own
    length. Every pattern of the other symbols is counted through the distribution of their ISI, the noise is
    Gaussian, and the sampling instant moves by Gaussian jitter. Thresholds sit midway between adjacent levels
    times the cursor, and a symbol error costs one bit (Gray code on PAM4).
    """
    pulse = np.asarray(pulse, dtype=float)
    levels = np.sort(np.asarray(levels, dtype=float))
    if pulse.ndim != 1 or len(pulse) < 2 or not np.isfinite(pulse).all():
        raise ValueError("the pulse must be a flat, finite array")
    if len(levels) not in (2, 4) or not np.all(np.diff(levels) > 0):
        raise ValueError("levels must be 2 or 4 distinct values")
    if not noise_rms > 0 or jitter_rms < 0:
        raise ValueError("noise must be positive and jitter not negative")
    per_ui = ui / time_step
    if abs(per_ui - round(per_ui)) > 1e-6:
        raise ValueError("the UI must be a whole number of pulse samples")
    per_ui = int(round(per_ui))
    bits = int(round(math.log2(len(levels))))

    # jitter as Gauss-Hermite weights on whole pulse samples
    if jitter_rms > 0:
        nodes, weights = np.polynomial.hermite_e.hermegauss(15)
        shifts = np.round(nodes * jitter_rms / time_step).astype(int)
        weights = weights / weights.sum()
    else:
        shifts, weights = np.zeros(1, dtype=int), np.ones(1)

    centre = int(np.argmax(pulse)) + int(offset)
    cursor = pulse[centre % len(pulse)]
    thresholds = (levels[:-1] + levels[1:]) / 2 * cursor
    terms = []
    for shift, weight in zip(shifts, weights):
        instant = centre + shift
        samples = pulse[(instant + per_ui * np.arange(len(pulse) // per_ui)) % len(pulse)]
        values, probability = isi_distribution(samples[1:], levels, resolution)
        keep = probability > 0
        values, log_weight = values[keep], np.log(probability[keep] * weight / len(levels) / bits)
        for index, level in enumerate(levels):
            signal = level * samples[0] + values
            if index > 0:
                terms.append(log_weight + log_q((signal - thresholds[index - 1]) / noise_rms))
            if index < len(levels) - 1:
                terms.append(log_weight + log_q((thresholds[index] - signal) / noise_rms))
    return _log_sum(np.concatenate(terms)) / math.log(10)


def ber_offsets(time_step, ui=UI):
    """Sampling offsets in pulse samples that ber_estimate tries, within a quarter UI of the peak."""
    per_ui = int(round(ui / time_step))
    return range(-per_ui // 4, per_ui // 4 + 1, max(1, per_ui // 50))


def ber_estimate(pulse, levels, time_step, ui=UI, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS,
                 resolution=0.05e-3):
    """Statistical bit error ratio at the best sampling phase within a quarter UI of the peak, as log10."""
    return min(ber_at_offset(pulse, levels, time_step, offset, ui, noise_rms, jitter_rms, resolution)
               for offset in ber_offsets(time_step, ui))


# CALIBRATION AND EYES AT A CORNER
def corner_parameters(env, table, response):
    from mobstak import channel

    rail_dc, rail_ohm, rail_tau, rail_loop_tau = regulator_parameters(env)
    try:
        offset, low_amp, high_amp, short_amp = zqcells.measure(env)
    except ValueError as error:
        raise ModelError(f"calibration circuits at {env['name']}: {error}, see {env['folder'] / 'model_zq'}") from None
    table_of_channel = pulse_table(response.normalized, channel.TIME_STEP)
    return Parameters(vdd=env["vdd"], legs=table, channel_series=100 / response.step - 200,
                      rail_dc=rail_dc, rail_ohm=rail_ohm, rail_tau=rail_tau, rail_loop_tau=rail_loop_tau,
                      pulse=np.stack([table_of_channel, table_of_channel]), sample_step=STEPS // 2,
                      zq_low_amp=low_amp, zq_high_amp=high_amp, zq_short_amp=short_amp, comparator_offset=offset)


def calibration_figures(parameters):
    """The calibration circuits' constants that the model ran with, in bench blocks' units."""
    return {"model_cmp_offset_mv": 1e3 * parameters.comparator_offset,
            "model_zq_low_ma": 1e3 * parameters.zq_low_amp,
            "model_zq_high_ma": 1e3 * parameters.zq_high_amp,
            "model_zq_short_ma": 1e3 * parameters.zq_short_amp}


def run_corner(folder, parameters, normalized, time_step, at_codes=None):
    """Calibrate on the model and measure its far end: codes, status and eye figures.

    normalized is the channel's pulse on the time_step grid, which both lanes take until the stack is known.
    at_codes(codes, parameters) puts what the stack gives at the codes found into parameters (its rail loads per
    PAM4 symbol and each lane's pulse through the pre-drivers and stack) and returns each lane's pulse on the
    time_step grid with its figures. When it is given, the model runs again, and the second run's far end is
    measured.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(folder / "model_params.txt", parameters)
    binary = compile_model(folder, "tb_model", ["model/tb_model.sv"])
    figures = _checked_run(folder, binary)
    check_calibration(figures["zq_status"], figures["zq_end"])
    pulses = {"nrz": normalized, "pam": normalized}
    if at_codes is not None:
        codes = {leg: int(figures[f"code_{leg}"]) for leg in LEG_ORDER}
        pulses, stack_figures = at_codes(codes, parameters)
        write_parameters(folder / "model_params.txt", parameters)
        first = figures
        figures = _checked_run(folder, binary)
        check_calibration(figures["zq_status"], figures["zq_end"])
        if any(figures[f"code_{leg}"] != first[f"code_{leg}"] for leg in LEG_ORDER):
            raise ModelError("the codes found with the stack's figures differ from the first run's")
        figures.update(stack_figures)
    # Bench lane's window opens a few UI after a long run of the reset symbol, before the regulators' loops
    # have taken up the lanes' start, so the model is measured over the same symbols.
    time, nrz, pam = read_wave(folder / "model_wave.txt")
    figures.update(far_end_figures(time, nrz, pam, lane_window_start(time, pam), LANE_COMPARED))

    # BER from the pulse at the calibrated codes
    codes = {leg: int(figures[f"code_{leg}"]) for leg in LEG_ORDER}
    nrz_levels, pam_levels = dc_levels(parameters, codes)
    write_pulse(folder / "pulse_nrz.txt", pulses["nrz"], nrz_levels, time_step)
    write_pulse(folder / "pulse_pam.txt", pulses["pam"], pam_levels, time_step)
    figures["model_ber_log10"] = max(ber_estimate(pulses["nrz"], nrz_levels, time_step),
                                     ber_estimate(pulses["pam"], pam_levels, time_step))
    return figures


def write_pulse(path, pulse, levels, time_step):
    """A lane's pulse one value a line, under a line with its time step and DC levels."""
    header = f"time_step {float(time_step)!r} levels " + " ".join(repr(float(level)) for level in levels)
    values = "\n".join(repr(float(value)) for value in np.asarray(pulse, dtype=float))
    Path(path).write_text(header + "\n" + values + "\n")


def _checked_run(folder, binary):
    figures = run_model(folder, binary, ["wave"])
    needed = ["zq_status", "zq_end", "assertion_failures", "wave_start_s"] + [f"code_{leg}" for leg in LEG_ORDER]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return figures


class CalibrationError(ModelError):
    """A calibration on the model that did not end with done alone and no search at a code end."""

    def __init__(self, message, status, end, flags):
        super().__init__(message)
        self.status, self.end, self.flags = status, end, flags


def calibration_flags(status, end):
    """Raised status bits other than done, a missing done and the searches that ended at a code end."""
    if not all(math.isfinite(value) and value >= 0 and value == int(value) for value in (status, end)):
        raise ModelError(f"zq_status = {status} and zq_end = {end} are not register values")
    status, end = int(status), int(end)
    raised = [name for bit, name in enumerate(STATUS_BITS) if bit and status >> bit & 1]
    raised += [] if status & 1 else ["done missing"]
    ended = [leg for bit, leg in enumerate(LEG_ORDER) if end >> bit & 1]
    if status >> len(STATUS_BITS) or end >> len(LEG_ORDER):
        raise ModelError(f"zq_status = {status} and zq_end = {end} hold bits that no register has")
    return raised, ended


def check_calibration(status, end):
    """Raise CalibrationError unless the calibration ended with done alone and no search at a code end."""
    raised, ended = calibration_flags(status, end)
    if raised or ended:
        raise CalibrationError(f"the calibration on the model failed: zq_status = {int(status)} "
                               f"({', '.join(raised) or 'done alone'}), zq_end = {int(end)} "
                               f"({', '.join(ended) or 'no bit'})", int(status), int(end), len(raised) + len(ended))


def stack_symbol_loads(env, symbol_currents):
    """Rail loads per PAM4 symbol in A from the stack's symbol currents, keyed by the lane's code names."""
    from mobstak.legs import CODE_OF

    def loads(codes):
        keyed = {CODE_OF[leg]: code for leg, code in codes.items()}
        currents = symbol_currents(env, keyed)
        return {symbol: tuple(1e-3 * currents[symbol][name] for name in ("vm_ma", "vr1_ma", "vr2_ma"))
                for symbol in ("-3", "-1", "+1", "+3")}
    return loads


def stack_at_codes(env, response):
    """The at_codes step of run_corner on the transistor stack: symbol loads and both lanes' pulses.

    The pulses come from the final stage's cells, the pre-drivers and the extracted stack driving the channels
    (mobstak.driver_pulse), which hold the edges, the pins' wiring and the legs' inner nodes that the channel's
    ideal source leaves out.
    """
    from mobstak import channel, driver_pulse, legs

    loads = stack_symbol_loads(env, legs.symbol_currents)

    def update(codes, parameters):
        parameters.symbol_loads = loads(codes)
        nrz_levels, pam_levels = dc_levels(parameters, codes)
        fitted = driver_pulse.driver_pulses(env, codes, parameters.rail_dc,
                                            (nrz_levels[1], pam_levels[3], pam_levels[2]), response.normalized)
        parameters.pulse = np.stack([pulse_table(fitted[lane][0], channel.TIME_STEP) for lane in ("nrz", "pam")])
        parameters.charges = {rail: fitted[rail][:2] for rail in RAILS}
        figures = {f"model_pulse_fit_{lane}_mv": 1e3 * fitted[lane][1] for lane in ("nrz", "pam")}
        figures.update({f"model_charge_fit_{rail}_ua": 1e6 * fitted[rail][2] for rail in RAILS})
        return {lane: fitted[lane][0] for lane in ("nrz", "pam")}, figures
    return update


def dc_levels(parameters, codes):
    """Far-end DC levels of both lanes at the rails' DC values, in V."""
    vm, vr1, vr2 = parameters.rail_dc

    def level(span, up, down):
        return span * 100 / (parameters.legs[up, codes[up]] + parameters.legs[down, codes[down]]
                             + parameters.channel_series + 100)
    nrz = level(parameters.vdd - vm, "nrz_up", "nrz_dn")
    outer = level(vm, "hsd_up", "hsd_dn")
    inner = level(vr1 - vr2, "lsd_src", "lsd_snk")
    return [-nrz, nrz], [-outer, -inner, inner, outer]


def calibrate(env, table=None, response=None):
    """Codes that the logic finds on the model at this corner, and the model's eye heights.

    Bench lane runs the transistors with these codes. The leg table and pulse response are simulated here
    unless given.
    """
    from mobstak import channel, legs

    if table is None:
        table = legs.leg_resistance(env)
    if response is None:
        response = channel.pulse_response(header=env["header"], folder=env["folder"] / "pulse")
    parameters = corner_parameters(env, table, response)

    # the stack's own symbol currents set the droop, and its pre-drivers and wiring the pulses
    figures = run_corner(env["folder"] / "model", parameters, response.normalized, channel.TIME_STEP,
                         stack_at_codes(env, response))
    figures.update(calibration_figures(parameters))
    codes = {leg: int(figures[f"code_{leg}"]) for leg in LEG_ORDER}
    return codes, figures


def model_figures(env, table, response):
    """Bench blocks' figures of the model, each named model_*. A failed calibration gives only its flags, so no eye
    or RLM is judged at codes that it left."""
    try:
        codes, figures = calibrate(env, table, response)
    except CalibrationError as error:
        print(f"bench blocks: {error}", file=sys.stderr)
        return {"model_calibration_flags": error.flags, "model_zq_status": error.status, "model_zq_end": error.end}
    if figures["assertion_failures"] > 0:
        raise ModelError(f"{int(figures['assertion_failures'])} model assertions failed, see {env['folder'] / 'model'}")
    names = ["model_nrz_eye_height_mv", "model_pam4_eye_height_mv", "model_nrz_eye_width_ui",
             "model_pam4_eye_width_ui", "model_rlm", "model_ber_log10", "model_bit_errors",
             "model_pulse_fit_nrz_mv", "model_pulse_fit_pam_mv"] + [f"model_charge_fit_{rail}_ua" for rail in RAILS]
    names += ["model_cmp_offset_mv", "model_zq_low_ma", "model_zq_high_ma", "model_zq_short_ma"]
    result = {name: figures[name] for name in names}
    result.update({f"model_code_{leg}": code for leg, code in codes.items()})
    result["model_zq_status"] = figures["zq_status"]
    result["model_zq_end"] = figures["zq_end"]
    result["model_calibration_flags"] = 0
    return result
