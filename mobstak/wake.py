import sys

import numpy as np

from mobstak import rawfile
from mobstak.lanebench import node_voltages
from mobstak.sim import ROOT, SPICEINIT, corner, run_ngspice
from mobstak.zqbench import FAR_END_OHM, rail_lines, rail_nodeset

# SYMBOLS
# The PAM4 lane repeats +3 -1 -3 +1, so every one-hot line and both load switches change, and outer and inner
# symbols alternate. The NRZ lane alternates 1 and 0 on the same edges. The symbols run at 50 MBd, because each edge
# costs the run about 45 time points. The charge that each transition draws from VR1 and VR2 then adds little to
# their mean load, which it raises in service.
SYMBOL = 20e-9
EDGE = 50e-12
PATTERN = ["+3", "-1", "-3", "+1"]
LINES = {"+3": "h3", "+1": "h2", "-1": "h1", "-3": "h0"}
PERIOD = len(PATTERN) * SYMBOL

# TIMING
STACK_ON = PERIOD  # the symbols start with stack_en
RUN = 2.6e-6  # after stack_en rises
STEP = 10e-12
MAX_STEP = 0.5e-9

# MEASUREMENT
TOLERANCE = 5e-3
AVERAGE_PERIODS = 1  # moving average, centred on each instant
FINAL_PERIODS = 6  # final level, from the end of the run
GRID = 64  # instants per averaging window
RAILS = ("vr1", "vr2", "vm")
PASS_GATES = ("xregulators.xsrc.gate", "xregulators.xsnk.gate")

# CODES
# Each leg runs at the reset code 8 or at the corner's calibrated code from the model, whichever is higher and so
# loads the rails more. The first wake after reset comes before calibration. The calibrated codes are those of the
# lane in the sign-off run that the README's results table names, and must follow the stack.
RESET_CODE = 8
CALIBRATED_CODES = {  # nrz_up, nrz_dn, hsd_up, hsd_dn, lsd_src, lsd_snk, the driver's port order
    "tt": (7, 7, 7, 7, 7, 8),
    "ss_hot": (11, 11, 12, 11, 12, 12),
    "ss_cold": (10, 11, 12, 9, 10, 10),
    "ff_cold": (4, 3, 3, 3, 3, 4),
}


# SETTLING
def moving_average(time, volts, window, instants):
    """Mean of the piecewise-linear waveform over window, centred on each instant."""
    time, volts = _waveform(time, volts)
    instants = np.asarray(instants, dtype=float)
    if not window > 0:
        raise ValueError("the averaging window must be positive")
    slack = 1e-9 * (time[-1] - time[0])  # rounding of instants placed from the waveform's own ends
    if instants.min() - window / 2 < time[0] - slack or instants.max() + window / 2 > time[-1] + slack:
        raise ValueError("an averaging window reaches past the waveform")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (volts[1:] + volts[:-1]) / 2)])
    return (_integral(time, volts, area, instants + window / 2)
            - _integral(time, volts, area, instants - window / 2)) / window


def _integral(time, volts, area, instants):
    index = np.clip(np.searchsorted(time, instants, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    into = instants - time[index]
    slope = (volts[index + 1] - volts[index]) / step
    return area[index] + into * (volts[index] + slope * into / 2)


def settle_time(time, volts, start, period, tolerance=TOLERANCE, average_periods=AVERAGE_PERIODS,
                final_periods=FINAL_PERIODS):
    """Time from start until the moving average over average_periods whole periods stays within tolerance of the
    final level, which is the mean of the last final_periods periods of the run.

    The average is taken on a grid of GRID instants per window from start, and the last crossing out of the band
    is interpolated between grid instants. A waveform whose average is still outside the band where the final
    level's own window begins, or whose final level moves by more than a quarter of the band between the first
    and the last half of that window's whole periods, has not settled, and fails.
    """
    time, volts = _waveform(time, volts)
    if not period > 0 or not tolerance > 0:
        raise ValueError("the period and the tolerance must be positive")
    if average_periods < 1 or final_periods < 2 or int(average_periods) != average_periods \
            or int(final_periods) != final_periods:
        raise ValueError("averages must span whole periods")
    window = average_periods * period
    final_window = final_periods * period
    if not time[0] <= start - window / 2:
        raise ValueError("the waveform must begin half an averaging window before start")
    final_start = time[-1] - final_window
    if not start < final_start:
        raise ValueError("the run ends before its final level can be taken after start")
    final = moving_average(time, volts, final_window, [final_start + final_window / 2])[0]
    half = final_periods // 2 * period
    halves = moving_average(time, volts, half, [final_start + half / 2, time[-1] - half / 2])
    if abs(halves[1] - halves[0]) > tolerance / 4:
        raise ValueError("the final level still drifts by more than a quarter of the band across its window")

    last = final_start + final_window / 2 - window / 2
    count = max(int(np.ceil((last - start) / (window / GRID))), 1)
    instants = start + np.arange(count + 1) * (last - start) / count
    error = np.abs(moving_average(time, volts, window, instants) - final)
    outside = np.flatnonzero(error > tolerance)
    if not len(outside):
        return 0.0
    late = outside[-1]
    if late == len(instants) - 1 or instants[late] >= final_start:
        raise ValueError("the average is still outside the band where the final level is taken")
    fraction = (error[late] - tolerance) / (error[late] - error[late + 1])
    return float(instants[late] + fraction * (instants[late + 1] - instants[late]) - start)


def wake_time(time, rails, start, period, names=RAILS, **options):
    """Settling time of each named rail and the time until every one of them has settled."""
    missing = [name for name in names if name not in rails]
    if missing:
        raise ValueError(f"no waveform of {', '.join(missing)}")
    times = {name: settle_time(time, rails[name], start, period, **options) for name in names}
    return max(times.values()), times


def _waveform(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise ValueError("the time and voltage vectors must be one-dimensional, of equal length, two or more")
    if not np.isfinite(time).all() or not np.isfinite(volts).all():
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the time vector must increase")
    return time, volts


# DECK
def leg_codes(name):
    if name not in CALIBRATED_CODES:
        raise ValueError(f"no calibrated codes for corner {name}")
    return [max(code, RESET_CODE) for code in CALIBRATED_CODES[name]]


def symbol_lines(vdd):
    """Pulse sources of the final-stage lines from stack_en rising, each line high in its own symbols of the
    pattern."""
    slots = {line: [] for line in ["d", "db", *LINES.values(), "s1", "s2"]}
    for index, symbol in enumerate(PATTERN):
        slots[LINES[symbol]].append(index)
        slots["s1" if symbol in ("+3", "-3") else "s2"].append(index)
        slots["d" if index % 2 == 0 else "db"].append(index)
    sources = []
    for name, high in slots.items():
        repeat = PERIOD / len(high)
        if any(abs(index * SYMBOL - (high[0] * SYMBOL + k * repeat)) > 1e-15 for k, index in enumerate(high)):
            raise ValueError(f"line {name} is not high once in each of equal parts of the pattern")
        sources.append(f"v{name} {name} vss pulse(0 {vdd} {STACK_ON + high[0] * SYMBOL:.6e} {EDGE:.3e} {EDGE:.3e} "
                       f"{SYMBOL - EDGE:.6e} {repeat:.6e})")
    return sources


def deck(env, nodesets=None):
    """The operating point with the stack off, or with nodesets from it the transient through the wake."""
    vdd = env["vdd"]
    codes = []
    for code in leg_codes(env["name"]):
        codes += ["vdd" if code >> bit & 1 else "vss" for bit in range(4)]
    stop = STACK_ON + RUN
    lines = [f"* mobstak stack wake at {env['name']}"]
    lines += [f".include {path}" for path in (env["header"], env["netlist"], ROOT / "benches/channel.sp",
                                               ROOT / "spice/stack_metal.sp", ROOT / "spice/driver.sp",
                                               ROOT / "spice/regulators.sp")]
    lines += [
        "", "* SUPPLY, REGULATORS AND DECOUPLING", *rail_lines(vdd),
        "", "* FINAL-STAGE LINES", *symbol_lines(vdd),
        f"vstack_en stack_en vss pwl(0 0 {STACK_ON:.6e} 0 {STACK_ON + EDGE:.6e} {vdd})",
        "", "* DRIVER",
        "* KLU took about 30 Newton iterations a step with the stack off when the driver sat on the rails directly,",
        "* and three when each rail reaches it through a zero-volt source.",
        "xdriver d db h3 h2 h1 h0 s1 s2", "+ " + " ".join(codes) + " stack_en",
        "+ vdd_driver vm_driver vr1_driver vr2_driver vss_driver txn_p txn_n txp_p txp_n driver",
        "vam_vdd vdd vdd_driver 0", "vam_vm vm vm_driver 0", "vam_vr1 vr1 vr1_driver 0", "vam_vr2 vr2 vr2_driver 0",
        "vam_vss vss_driver vss 0",
        *[f"cw_{pin} {pin} vss 30f" for pin in ("txn_p", "txn_n", "txp_p", "txp_n")],
        "", "* PADS AND FAR ENDS",
        "* Each far end stands behind the channel's DC resistance, because the channel's ladder would double the",
        "* time points of every edge.",
        "xpad_nrz txn_p txn_n pads", f"rfar_nrz txn_p txn_n {FAR_END_OHM:.4g}",
        "xpad_pam txp_p txp_n pads", f"rfar_pam txp_p txp_n {FAR_END_OHM:.4g}",
    ]
    if nodesets is None:
        # KLU's operating point can end on a state with every pre-driver half on after dynamic gmin stepping
        # fails, so the operating point is solved with the default solver first.
        lines += ["", f".nodeset v(vdd)={vdd} v(vss)=0", rail_nodeset(vdd), ".options bypass=1",
                  ".control", "set filetype=binary", "op", "write operating_point.raw", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    names = sorted(name for name in nodesets if name not in PASS_GATES)
    values = [f"v({name})={nodesets[name]:.6g}" for name in names]
    lines += ["", "* STACK OFF, EVERY NODE BUT THE PASS GATES FROM THE OPERATING POINT"]
    lines += [".nodeset " + " ".join(values[k:k + 6]) for k in range(0, len(values), 6)]
    gates = " ".join(f"v({gate})" for gate in PASS_GATES)
    lines += [
        f".save v(vm) v(vr1) v(vr2) v(vss) v(vdd) v(stack_en) {gates}",
        "* The lane's looser reltol and chgtol let the midpoint reference drift by up to 10 mV over the run. Device",
        "* bypass saved no iteration here and moved the rails' final levels by about 1 mV.",
        ".options klu",
        f".tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        ".control", "set filetype=binary", "run", "rusage all", "write wake.raw", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# BENCH
def wake():
    env = corner()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        (folder / "operating_point.sp").write_text(deck(env))
        cpu = run_ngspice(folder / "operating_point.sp")
        state = node_voltages(rawfile.read(folder / "operating_point.raw"))
        missing = [name for name in RAILS + PASS_GATES if name not in state]
        if missing:
            raise ValueError(f"the operating point lacks {', '.join(missing)}")
        (folder / "wake.sp").write_text(deck(env, state))
    except ValueError as error:
        sys.exit(f"bench wake: {error}, see {folder / 'operating_point.log'}")
    cpu += run_ngspice(folder / "wake.sp")
    try:
        data = rawfile.read(folder / "wake.raw")
        time = data["time"]
        rails = {name: data[f"v({name})"] - data["v(vss)"] for name in RAILS}
        wake_s, times = wake_time(time, rails, STACK_ON, PERIOD)
    except (ValueError, KeyError) as error:
        sys.exit(f"bench wake: {error}, see {folder / 'wake.log'}")

    vdd = env["vdd"]
    before = time < STACK_ON
    targets = {"vr1": vdd / 3, "vr2": vdd / 6, "vm": vdd / 2}
    figures = {"stack_wake_ns": 1e9 * wake_s}
    figures.update({f"wake_{name}_ns": 1e9 * value for name, value in times.items()})
    figures.update({f"{name}_off_offset_mv": 1e3 * (rails[name][before][-1] - targets[name]) for name in RAILS})
    final_window = FINAL_PERIODS * PERIOD
    for name in RAILS:
        final = moving_average(time, rails[name], final_window, [time[-1] - final_window / 2])[0]
        figures[f"{name}_on_offset_mv"] = 1e3 * (final - targets[name])
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    wake()
