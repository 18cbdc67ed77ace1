import numpy as np

from mobstak.sim import SPICEINIT, run_ngspice

NOMINAL_OHM = 200.0
SHORT_OHM = 1.0
SWEEP_OHMS = (100.0, 400.0, 10.0)  # zq resistor: first, last, step
SWEEP_POINTS = int(round((SWEEP_OHMS[1] - SWEEP_OHMS[0]) / SWEEP_OHMS[2])) + 1
TRIP_RANGE = 16e-3  # V, first bracket of the trip search, either side of zero
TRIP_TRIALS = 12


# REFERENCE WINDOW DECK
# zq_bias alone with its feeds at their trip voltages, as tb_zq_bias drives it. The replicas pass zq_sense,
# zq_low and zq_high to comparator gates only, so they are left out. Most points of the sweep converge only
# through gmin stepping, so it takes 10 ohm steps. The levels are close to linear in the zq current, and 2 ohm
# steps give the same limits within 0.01%.
FEEDS = (("src_nrz_dn", 5 / 8), ("src_hsd_dn", 1 / 8), ("src_lsd_snk", 5 / 24),
         ("snk_nrz_up", 7 / 8), ("snk_hsd_up", 3 / 8), ("snk_lsd_src", 7 / 24))


def window_deck(env):
    vdd = env["vdd"]
    first, last, step = SWEEP_OHMS
    feeds = " ".join(name for name, _ in FEEDS)
    lines = [f"* zq reference window and shorted pin current at {env['name']}",
             f".include {env['header']}", f".include {env['netlist']}",
             f"vdd vdd 0 {vdd}",
             "biref vdd iref i = 10u * tanh(v(vdd, iref) / 0.05)",
             f"xbias iref vdd zq {feeds} zq_sense zq_low zq_high vdd 0 zq_bias",
             "vpin zq zq_resistor 0", f"rzq zq_resistor 0 {NOMINAL_OHM:g}"]
    lines += [f"v{name} {name} 0 {share * vdd:.6f}" for name, share in FEEDS]
    lines += [".control",
              f"alter rzq = {SHORT_OHM:g}", "op", "let short_current = i(vpin)", "echo zq_short $&short_current",
              f"alter rzq = {NOMINAL_OHM:g}", f"dc rzq {first:g} {last:g} {step:g}",
              "let index = 0", f"repeat {SWEEP_POINTS}",
              "let pin_voltage = v(zq)[index]", "let pin_current = i(vpin)[index]",
              "let sense = v(zq_sense)[index]", "let low = v(zq_low)[index]", "let high = v(zq_high)[index]",
              "echo zq_point $&pin_voltage $&pin_current $&sense $&low $&high",
              "let index = index + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_window_log(text):
    """Shorted pin current in A and the sweep's rows (pin V, pin A, zq_sense, zq_low, zq_high) from the log."""
    short_currents, points = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["zq_short"]:
            if len(words) != 2:
                raise ValueError(f"garbled line in the window log: {line}")
            short_currents.append(float(words[1]))
        elif words[:1] == ["zq_point"]:
            if len(words) != 6:
                raise ValueError(f"garbled line in the window log: {line}")
            points.append([float(word) for word in words[1:]])
    if len(short_currents) != 1 or len(points) != SWEEP_POINTS:
        raise ValueError(f"the window log holds {len(short_currents)} shorted pin currents and {len(points)} "
                         f"of {SWEEP_POINTS} sweep points")
    points = np.array(points)
    if not short_currents[0] > 0 or not np.isfinite(points).all() or not (points[:, :2] > 0).all():
        raise ValueError("the window log holds a pin voltage or current that is not positive")
    return short_currents[0], points


def rising_crossing(x, y):
    """Where y rises through zero, interpolated linearly over increasing x. It must cross exactly once."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or np.any(np.diff(x) <= 0):
        raise ValueError("a crossing needs increasing x and one y for each")
    above = y > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 1:
        raise ValueError(f"the difference changes sign {len(changes)} times instead of once")
    index = changes[0]
    if not above[index + 1]:
        raise ValueError("the difference falls through zero where it must rise")
    return x[index] + (x[index + 1] - x[index]) * -y[index] / (y[index + 1] - y[index])


def window_currents(points, vdd):
    """zq currents in A at which the reference check flags low and high.

    The model takes the zq current as VDD/8 over the resistor, so each trip is turned into that current and
    not into the pin current, which differs by the pin loop's small error.
    """
    amps = vdd / 8 * points[:, 1] / points[:, 0]
    order = np.argsort(amps)
    amps, sense, low, high = amps[order], points[order, 2], points[order, 3], points[order, 4]
    low_amp = rising_crossing(amps, sense - low)
    high_amp = rising_crossing(amps, sense - high)
    if not low_amp < high_amp:
        raise ValueError(f"the low limit of {1e3 * low_amp:.4g} mA is not below the high of {1e3 * high_amp:.4g} mA")
    return low_amp, high_amp


# COMPARATOR TRIP DECK
# The trip is found by bisection, a fresh transient for each trial, with swap low and both inputs behind
# 200 ohm as the replica nodes and taps are. The model adds one offset to every decision, and the trip is taken
# at VDD/4, between the LSD taps, as the comparator_offset row takes it. Without mismatch the trip at tt and
# ss_hot stays within 12 uV from the lowest tap (VDD/8) to the highest (7 VDD/8).
def comparator_deck(env):
    vdd = env["vdd"]
    common = vdd / 4
    lines = [f"* comparator trip at VDD/4, {env['name']}",
             f".include {env['header']}", f".include {env['netlist']}",
             f"vdd vdd 0 {vdd}",
             "xcomparator inp inn 0 clk out ready vdd 0 comparator",
             f"vinp inp_source 0 {common:.6f}", f"vinn inn_source 0 {common:.6f}",
             "rinp inp_source inp 200", "rinn inn_source inn 200",
             f"vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 30n 60n)", "rclk clk_source clk 100",
             "cout out 0 10f", "cready ready 0 10f",
             ".control", f"let low = {-TRIP_RANGE:g}", f"let high = {TRIP_RANGE:g}", f"repeat {TRIP_TRIALS}",
             "let trial = (low + high) / 2",
             f"let vp = {common:.6f} + trial / 2", f"let vn = {common:.6f} - trial / 2",
             "alter vinp dc = $&vp", "alter vinn dc = $&vn",
             "tran 50p 33n",
             "let last = length(v(out)) - 1", f"let above = v(out)[last] gt {vdd / 2:.6f}",
             "if above", "let high = trial", "else", "let low = trial", "end",
             "destroy", "end",
             "echo comparator_trip $&low $&high", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_comparator_log(text):
    """Input offset in V as the model adds it to the signal, from the trip deck's log.

    The comparator gives 1 once inp - inn exceeds its trip, and the model decides signal + offset > 0, so the
    offset is the trip with its sign turned. A bracket still at the search's first limit means that the trip
    lies outside it or that the comparator never decided.
    """
    brackets = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == ["comparator_trip"]]
    if len(brackets) != 1 or len(brackets[0]) != 2:
        raise ValueError("the trip log holds no single comparator_trip line of two numbers")
    low, high = (float(word) for word in brackets[0])
    if not -TRIP_RANGE < low < high < TRIP_RANGE:
        raise ValueError(f"the comparator's trip lies outside {1e3 * TRIP_RANGE:g} mV or was never found")
    return -(low + high) / 2


# BOTH DECKS
def measure(env):
    """Comparator offset in V, the zq currents in A that flag low and high, and the shorted pin current in A."""
    folder = env["folder"] / "model_zq"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    deck = folder / "window.sp"
    deck.write_text(window_deck(env))
    run_ngspice(deck)
    short_amp, points = read_window_log(deck.with_suffix(".log").read_text())
    low_amp, high_amp = window_currents(points, env["vdd"])

    deck = folder / "comparator.sp"
    deck.write_text(comparator_deck(env))
    run_ngspice(deck)
    offset = read_comparator_log(deck.with_suffix(".log").read_text())
    return offset, low_amp, high_amp, short_amp
