import sys

import numpy as np

from mobstak import prbs, rawfile
from mobstak.lanebench import LATCH_NODES
from mobstak.model import LEG_ORDER
from mobstak.sim import ROOT, SPICEINIT, run_ngspice

UI = 500e-12
TIME_STEP = 1e-12  # grid of the channel's pulse and of the fitted pulses
EDGE = 100e-12  # 0-100% ramp of the final stage's data inputs
CLOCK_EDGE = 50e-12  # 0-100% ramp of the final stage's clock pair, about the clock buffers' 48 ps edge
START = 1e-9  # first symbol of the pattern, on a falling edge of the final stage's clock
LEAD = 4  # reset symbols before the pattern
HOLD = 3  # UI that each PAM4 level is held before the PRBS, so that its DC current is seen
PATTERN = 48  # PRBS7 symbols per lane
NRZ_OFFSET = 61  # NRZ bits taken from here in PRBS7, so the lanes' transitions are not correlated
TAIL = 9  # reset symbols after the pattern, so the last symbols' responses are seen whole
FIT_UI = 8  # UI of the pulse around its peak that the fit corrects
FIT_BEFORE_PEAK = 2.5  # UI of that window before the peak
LAG_LIMIT = 1e-9  # longest delay of the pre-drivers and stack searched for

# One-hot lines and load switches of each PAM4 symbol, and the NRZ lines of each bit
PAM4_LINES = {-3: dict(h3=0, h2=0, h1=0, h0=1, s1=1, s2=0), -1: dict(h3=0, h2=0, h1=1, h0=0, s1=0, s2=1),
              1: dict(h3=0, h2=1, h1=0, h0=0, s1=0, s2=1), 3: dict(h3=1, h2=0, h1=0, h0=0, s1=1, s2=0)}
NRZ_LINES = {0: dict(d=0, db=1), 1: dict(d=1, db=0)}
NRZ_RESET, PAM4_RESET = 0, -3
LINES = ("d", "db", "h3", "h2", "h1", "h0", "s1", "s2")


class FitError(RuntimeError):
    pass


# PATTERNS
def patterns(count=PATTERN, lead=LEAD, hold=HOLD, tail=TAIL):
    """NRZ bits and PAM4 symbols of the deck: reset symbols, each PAM4 level held, PRBS7, reset symbols."""
    steps = np.repeat([-1, 1, 3], hold)
    nrz = np.concatenate([np.full(lead + len(steps), NRZ_RESET),
                          prbs.prbs7_bits(NRZ_OFFSET + count)[NRZ_OFFSET:], np.full(tail, NRZ_RESET)])
    pam = np.concatenate([np.full(lead, PAM4_RESET), steps, prbs.prbs7_pam4_levels(count),
                          np.full(tail, PAM4_RESET)])
    return nrz.astype(int), pam.astype(int)


def line_values(nrz, pam):
    values = {line: [] for line in LINES}
    for bit, symbol in zip(nrz, pam):
        for line, value in {**NRZ_LINES[bit], **PAM4_LINES[symbol]}.items():
            values[line].append(value)
    return values


def pwl(values, vdd, first, period, edge=EDGE):
    """PWL source text of a line that takes values[k] from first + k * period on, with linear edges."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            edge_start = first + k * period - edge / 2
            points += [(edge_start, values[k - 1]), (edge_start + edge, values[k])]
    return "pwl(" + " ".join(f"{time:.6e} {value * vdd:g}" for time, value in points) + ")"


# DECK
# The final stage's cells, pre-drivers and the stack with both lanes into pads, channels and the far-end
# termination, so that the lines' rising and falling edges differ as the final stage makes them. Each final
# cell takes both its inputs on a falling clock edge and sends d0 while the clock is low and d1 while it is high.
# The rails are ideal at the regulators' DC values, because the model holds their droop itself.
def deck(env, codes, rail_dc, nrz, pam):
    vdd = env["vdd"]
    vm, vr1, vr2 = rail_dc
    if len(pam) % 2:
        raise FitError("the final stage sends symbols in pairs")
    code_nets = []
    for leg in LEG_ORDER:
        code_nets += ["vdd" if codes[leg] >> bit & 1 else "vss" for bit in range(4)]
    period = 2 * UI
    lines = [f"* final stage, pre-drivers, stack and channels at {env['name']}",
             f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT / 'benches/channel.sp'}", f".include {ROOT / 'spice/stack_metal.sp'}",
             f".include {ROOT / 'spice/driver.sp'}",
             "", "* RAILS", f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vvm vm 0 {vm:.6f}", f"vvr1 vr1 0 {vr1:.6f}", f"vvr2 vr2 0 {vr2:.6f}",
             "", "* FINAL STAGE CLOCK, FALLING AT EACH SYMBOL PAIR",
             f"vckf ckf 0 pulse({vdd} 0 {START - CLOCK_EDGE / 2:.6e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
             f"{UI - CLOCK_EDGE:.6e} {period:.6e})",
             f"vckfb ckfb 0 pulse(0 {vdd} {START - CLOCK_EDGE / 2:.6e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
             f"{UI - CLOCK_EDGE:.6e} {period:.6e})",
             "", "* FINAL STAGE, INPUTS CHANGING ON RISING CLOCK EDGES"]
    conditions = []
    for line, values in line_values(nrz, pam).items():
        for half, name in ((0, "d0"), (1, "d1")):
            lines.append(f"v{line}_{name} {line}_{name} 0 {pwl(values[half::2], vdd, START - UI, period)}")
        lines.append(f"xf_{line} {line}_d0 {line}_d1 ckf ckfb {line} vdd vss mux_final")
        conditions += [f"v(xf_{line}.{node})={vdd * (values[0] ^ inverted)}" for node, inverted in LATCH_NODES.items()]
    lines += ["* latches at the reset symbols, which the operating point cannot choose"]
    lines += [".ic " + " ".join(conditions[k:k + 6]) for k in range(0, len(conditions), 6)]
    stop = START + len(pam) * UI
    lines += ["", "* DRIVER AND CHANNELS",
              "xdriver " + " ".join(LINES), "+ " + " ".join(code_nets) + " vdd",
              "+ vdd vm vr1 vr2 vss txn_p txn_n txp_p txp_n driver",
              "xpad_nrz_near txn_p txn_n pads", "xchannel_nrz txn_p txn_n rxn_p rxn_n channel",
              "xpad_nrz_far rxn_p rxn_n pads", "xterm_nrz rxn_p rxn_n rx_term",
              "xpad_pam_near txp_p txp_n pads", "xchannel_pam txp_p txp_n rxp_p rxp_n channel",
              "xpad_pam_far rxp_p rxp_n pads", "xterm_pam rxp_p rxp_n rx_term",
              "", ".options klu reltol=2e-3 chgtol=1e-13", f".tran 2p {stop:.6e} 0 20p",
              ".control", "set filetype=binary", "run",
              "write driver.raw v(rxn_p) v(rxn_n) v(rxp_p) v(rxp_n) i(vvm) i(vvr1) i(vvr2)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIT
def waveform(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise FitError(f"the {what} must be two flat arrays of one length")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise FitError(f"the {what} holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise FitError(f"the {what}'s time must increase")
    return time, values


def superpose(pulse, levels, start, ui, time_step, count):
    """Sum of levels[k] times pulse delayed by start + k * ui on count points of time_step from zero.

    pulse is periodic over its own length, so exactly one period of symbols is summed, and the symbols before
    the first hold the first level.
    """
    pulse = np.asarray(pulse, dtype=float)
    period = len(pulse)
    per_ui = int(round(ui / time_step))
    if period % per_ui:
        raise FitError("the pulse's period must be a whole number of UI")
    symbols = period // per_ui
    if len(levels) > symbols:
        raise FitError("more symbols than the pulse's period holds")
    full = np.concatenate([np.full(symbols - len(levels), levels[0]), levels])
    first = int(round(start / time_step)) - (symbols - len(levels)) * per_ui
    index = np.arange(count)
    result = np.zeros(count)
    for k, level in enumerate(full):
        if level:
            result += level * pulse[(index - first - k * per_ui) % period]
    return result


def fit_pulse(time, volts, levels, base, start=START, ui=UI, time_step=TIME_STEP, fit_ui=FIT_UI,
              before_peak=FIT_BEFORE_PEAK, lag_limit=LAG_LIMIT):
    """Pulse of a lane that reproduces a simulated far end, from the channel's pulse and a fitted correction.

    levels[k] is the far-end DC level of the symbol sent from start + k * ui, and base the channel's pulse for a
    level of one on a time_step grid, periodic. The base is first delayed by the lag that fits best, then every
    phase of the fit_ui UI around its peak is corrected by least squares. The corrections of one phase add up to
    zero over those UI, so the pulse keeps its DC step and the levels stay those of the model's equations.
    Returns the pulse on the base's grid, the rms error of the fit in volts and the lag in seconds.
    """
    time, volts = waveform(time, volts, "far end")
    levels = np.asarray(levels, dtype=float)
    base = np.asarray(base, dtype=float)
    if not np.isfinite(levels).all():
        raise FitError("the levels hold a value that is not finite")
    if base.ndim != 1 or not np.isfinite(base).all() or not base.max() > 0:
        raise FitError("the base pulse must be a flat, finite array with a positive peak")
    per_ui = int(round(ui / time_step))
    if abs(ui / time_step - per_ui) > 1e-6 or per_ui < 2:
        raise FitError("the UI must be a whole number of time steps")
    if start < lag_limit:
        raise FitError("the first symbol must come after the longest delay searched for")
    if len(levels) < 3 * fit_ui:
        raise FitError(f"{len(levels)} symbols are too few to fit {fit_ui} UI")

    count = int(np.floor(time[-1] / time_step)) + 1
    grid = np.arange(count) * time_step
    if time[0] > start:
        raise FitError("the far end starts after the first symbol")
    far = np.interp(grid, time, volts)
    valid = grid >= start

    # delay of the driver against the ideal source
    lags = range(0, int(round(lag_limit / time_step)) + 1)
    prediction = superpose(base, levels, start, ui, time_step, count)
    errors = [np.mean((far[valid] - np.roll(prediction, lag)[valid]) ** 2) for lag in lags]
    lag = lags[int(np.argmin(errors))]
    delayed = np.roll(base, lag)
    residual = far - np.roll(prediction, lag)

    # corrections in the window around the peak, one least-squares problem per phase
    window = int(np.argmax(delayed)) - int(round(before_peak * per_ui))
    pulse = delayed.copy()
    first_sample = int(np.ceil(start / time_step))
    for phase in range(per_ui):
        rows, targets = [], []
        offset = window + phase  # pulse index of tap 0 at this phase
        for q in range(len(levels)):
            sample = int(round(start / time_step)) + q * per_ui + offset
            if sample < first_sample or sample >= count:
                continue
            taps = [levels[max(q - m, 0)] for m in range(fit_ui)]
            rows.append([tap - taps[-1] for tap in taps[:-1]])
            targets.append(residual[sample])
        if len(rows) < 2 * fit_ui:
            raise FitError("the far end is too short for the fit window")
        solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
        correction = np.append(solution, -solution.sum())
        pulse[(offset + per_ui * np.arange(fit_ui)) % len(pulse)] += correction

    fitted = superpose(pulse, levels, start, ui, time_step, count)
    rms = float(np.sqrt(np.mean((far[valid] - fitted[valid]) ** 2)))
    return pulse, rms, lag * time_step


# RAIL CHARGE OF EACH TRANSITION
SYMBOL_ORDER = (-3, -1, 1, 3)
PAM4_TRANSITIONS = [(first, second) for first in SYMBOL_ORDER for second in SYMBOL_ORDER if first != second]


def transition_charges(time, load, nrz, pam, delay, start=START, ui=UI):
    """Charge that each PAM4 transition and each NRZ edge draws from a rail beyond the DC loads of the symbols.

    load is the rail's load current on time, and UI k of both lanes starts at start + k * ui. The mean load of
    each UI from delay after its start is fitted by least squares as a DC load per PAM4 symbol plus the charge
    of the transitions that open it, over one UI. Returns the PAM4 charges by (from, to), the NRZ charges by
    the new bit, and the rms error of the fitted mean load in amperes.
    """
    time, load = waveform(time, load, "load")
    nrz = np.asarray(nrz, dtype=int)
    pam = np.asarray(pam, dtype=int)
    if nrz.shape != pam.shape or not np.isin(nrz, (0, 1)).all() or not np.isin(pam, SYMBOL_ORDER).all():
        raise FitError("the lanes need one NRZ bit and one PAM4 symbol per UI")
    if not 0 <= delay < ui:
        raise FitError("the window's delay must lie within a UI")

    charge_from = np.concatenate(([0.0], np.cumsum(np.diff(time) * (load[1:] + load[:-1]) / 2)))
    rows, means = [], []
    for k in range(1, len(pam)):
        begin, end = start + k * ui + delay, start + (k + 1) * ui + delay
        if begin < time[0] or end > time[-1]:
            continue
        means.append((np.interp(end, time, charge_from) - np.interp(begin, time, charge_from)) / ui)
        row = np.zeros(len(SYMBOL_ORDER) + len(PAM4_TRANSITIONS) + 2)
        row[SYMBOL_ORDER.index(pam[k])] = 1
        if pam[k] != pam[k - 1]:
            row[len(SYMBOL_ORDER) + PAM4_TRANSITIONS.index((pam[k - 1], pam[k]))] = 1 / ui
        if nrz[k] != nrz[k - 1]:
            row[-2 + nrz[k]] = 1 / ui
        rows.append(row)
    matrix = np.array(rows)
    if len(rows) <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise FitError("the pattern does not hold every transition and level often enough to fit")
    solution, *_ = np.linalg.lstsq(matrix, np.array(means), rcond=None)
    rms = float(np.sqrt(np.mean((matrix @ solution - np.array(means)) ** 2)))
    pam_charges = dict(zip(PAM4_TRANSITIONS, solution[len(SYMBOL_ORDER):-2]))
    nrz_charges = {0: solution[-2], 1: solution[-1]}
    return pam_charges, nrz_charges, rms


# PULSES OF BOTH LANES
def lane_levels(nrz, pam, nrz_level, outer, inner):
    nrz_levels = np.where(nrz == 1, nrz_level, -nrz_level)
    pam_levels = np.select([pam == 3, pam == 1, pam == -1, pam == -3], [outer, inner, -inner, -outer])
    return nrz_levels, pam_levels


def driver_pulses(env, codes, rail_dc, levels, base):
    """Far-end pulses of both lanes and rail charges of their transitions, through the pre-drivers and stack.

    levels holds the DC levels (NRZ, PAM4 outer, PAM4 inner) at the given codes. Returns for each lane its
    fit_pulse result, and for each rail (vm, vr1, vr2) its transition_charges result. The loads follow the
    model's signs: what vreg_mid sources for the PAM4 lane's draw less the NRZ current (vreg_src is fed from
    VM), what vreg_src sources and what vreg_snk sinks.
    """
    folder = env["folder"] / "driver_pulse"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    nrz, pam = patterns()
    path = folder / "driver.sp"
    path.write_text(deck(env, codes, rail_dc, nrz, pam))
    run_ngspice(path)
    data = rawfile.read(folder / "driver.raw")
    nrz_levels, pam_levels = lane_levels(nrz, pam, *levels)
    result = {}
    for lane, (positive, negative), lane_levels_ in (("nrz", ("rxn_p", "rxn_n"), nrz_levels),
                                                      ("pam", ("rxp_p", "rxp_n"), pam_levels)):
        far = data[f"v({positive})"] - data[f"v({negative})"]
        try:
            result[lane] = fit_pulse(data["time"], far, lane_levels_, base)
        except FitError as error:
            sys.exit(f"driver pulse of the {lane} lane: {error}, see {folder}")

    # The charge of a transition flows while the legs switch, so each UI's window opens a quarter UI before
    # the PAM4 pins move.
    delay = max(result["pam"][2] - UI / 4, 0.0)
    loads = {"vm": -(data["i(vvm)"] + data["i(vvr1)"]), "vr1": -data["i(vvr1)"], "vr2": data["i(vvr2)"]}
    for rail, load in loads.items():
        try:
            result[rail] = transition_charges(data["time"], load, nrz, pam, delay)
        except FitError as error:
            sys.exit(f"transition charges of {rail}: {error}, see {folder}")
    return result
