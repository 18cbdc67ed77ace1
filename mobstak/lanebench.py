import sys

import numpy as np

from mobstak import legs, measure, model, prbs, rawfile
from mobstak.sim import ROOT, SPICEINIT, corner, cpu_seconds, run_ngspice, rusage_counts

UI = 500e-12
PREAMBLE_UI = 22  # the first PRBS symbol reaches the far end 15 to 16 UI after the start
COMPARED = 127
RESET_RELEASE = 30e-12  # inside the logic bridge's release pulses
TERMINATION_OHM = 100
STEP = 2e-12
MAX_STEP = 20e-12  # the truncation error sets the step almost everywhere

# BENCH CLOCK
CLOCK_PERIOD = 1e-9
CLOCK_RISE = 125e-12  # first rising crossing of ck_p
CLOCK_EDGE = 50e-12  # full swing over this time at the slope of the crossing

# CODES
# Default impedance codes. Bench lane replaces them with those that the logic finds on the model.
IMPEDANCE_CODES = {"zu": 7, "zd": 6, "hu": 7, "hd": 7, "ls": 7, "lk": 7}
MIDPOINT_CODE = 4

# Routed clock-to-output budget of the logic, by process (ns). The flow constrains its outputs to lie between
# the ff and the ss figure, and the tt figure is the routed logic's own at the typical Liberty corner.
LOGIC_DELAY_NS = {"tt": 1.0, "ss": 2.2, "ff": 0.4}

SPICE_LEVELS = ["spice/clocks.sp", "spice/ser_nrz.sp", "spice/ser_pam.sp", "spice/stack_metal.sp",
                "spice/driver.sp", "spice/regulators.sp", "spice/tx.sp"]


def code_nets():
    nets = []
    for prefix in ["zu", "zd", "hu", "hd", "ls", "lk"]:
        nets += ["vdd" if IMPEDANCE_CODES[prefix] >> bit & 1 else "vss" for bit in range(4)]
    nets += ["vdd" if MIDPOINT_CODE >> bit & 1 else "vss" for bit in range(3)]
    return nets


# STAGE PROBES
CAPTURE_EDGE = "fall"  # latch_mux and mux_final close both input latches as ck falls


def stage_probes():
    stages = {
        "settle_84": ("xtx.ck4s", 4e-9,
                      [f"nrz{k}" for k in range(8)] + [f"msb{k}" for k in range(8)] + [f"lsb{k}" for k in range(8)]),
        "settle_42": ("xtx.ck2s", 2e-9,
                      [f"xtx.xnrz.a{k}" for k in range(4)]
                      + [f"xtx.xpam.{line}_{k}" for k in range(4) for line in ["h3", "h2", "h1", "h0", "s1", "s2"]]),
        "settle_final": ("xtx.ckf", 1e-9,
                         ["xtx.xnrz.b0", "xtx.xnrz.b1", "xtx.xnrz.b0b", "xtx.xnrz.b1b"]
                         + [f"xtx.xpam.b{k}_{line}" for k in range(2) for line in ["h3", "h2", "h1", "h0", "s1", "s2"]]),
    }
    return stages


# RESET STATE
# The regulators' loops are far slower than the run, so they must start at the load of a real symbol. Every latch
# holds through clocked feedback, so each has two states. Its node pair starts at the state that the logic's reset
# output (NRZ 0, PAM4 -3) gives, which agrees with what drives it. The regulator outputs get their stated start
# values as nodesets only, because holding them during the operating point would open their loops.
LATCH_NODES = {"a": 0, "an": 1, "b": 0, "bn": 1, "c": 0, "cn": 1}
RESET_LINES = {"h3": 0, "h2": 0, "h1": 0, "h0": 1, "s1": 1, "s2": 0}


def reset_cells():
    cells = [(f"xtx.xnrz.xq{k}", 0) for k in range(4)]
    cells += [(f"xtx.xnrz.xh{k}", 0) for k in range(2)]
    cells += [("xtx.xnrz.xfd", 0), ("xtx.xnrz.xfdb", 1)]
    cells += [(f"xtx.xpam.xq{bit}{k}", 0) for bit in "ml" for k in range(4)]
    for line, value in RESET_LINES.items():
        cells += [(f"xtx.xpam.xh{k}_{line}", value) for k in range(2)]
        cells.append((f"xtx.xpam.xf_{line}", value))
    return cells


# A divider powers up in any state, and the logic's release finds the word phase in any. The lane's dividers start
# in the state that gives a first clk_ser rise soon after the bench clock's first edge and a clk_word rise 2 ns
# after it, so that the first clk_ser edge can take the first word at every corner. Each divider's master and slave
# nodes start where its clock's static level holds them (q is the divided clock, qb its complement).
CLOCK_DIVIDERS = {  # instance: (q net, qb net, clock input high in the settling deck, q)
    "xtx.xclocks.xdiv1": ("xtx.xclocks.ck2", "xtx.xclocks.ck2b", False, 0),
    "xtx.xclocks.xdiv2": ("xtx.xclocks.ck4", "clk_ser", False, 1),
    "xtx.xclocks.xdiv3": ("clk_word", "xtx.xclocks.ck8b", True, 0),
}


CLOCK_RECEIVER = {"xtx.xclocks.ck1": 0, "xtx.xclocks.ck1b": 1}  # ck_p low, ck_n high


def divider_state(vdd):
    conditions = [f"v({node})={vdd if level else 0}" for node, level in CLOCK_RECEIVER.items()]
    for instance, (q_net, qb_net, clock_high, q) in CLOCK_DIVIDERS.items():
        master = 1 - q if clock_high else q
        levels = {q_net: q, qb_net: 1 - q, f"{instance}.m": master, f"{instance}.mn": 1 - master,
                  f"{instance}.mnn": master, f"{instance}.s": q, f"{instance}.sn": 1 - q}
        conditions += [f"v({node})={vdd if level else 0}" for node, level in levels.items()]
    return [".ic " + " ".join(conditions[k:k + 7]) for k in range(0, len(conditions), 7)]


def reset_state(vdd):
    conditions = []
    for instance, value in reset_cells():
        for node, inverted in LATCH_NODES.items():
            conditions.append(f"v({instance}.{node})={vdd if value ^ inverted else 0}")
    return [".ic " + " ".join(conditions[k:k + 6]) for k in range(0, len(conditions), 6)]


# START STATE
# The whole lane's operating point takes minutes of dynamic gmin stepping. Two smaller decks are solved first
# instead: the analog part's operating point with the serialiser outputs held at the reset symbol, then the clocks
# and serialisers settling from their reset state on the die's DC supply. The lane starts from their node voltages
# with uic, the package inductors from the analog deck's supply current and the channels' inductors from its line
# currents. The logic's buffers start from zero and settle within 2 ns, before the first word leaves the logic.
DIGITAL_PART = ("xclocks", "xnrz", "xpam")  # instances of mobstak_tx that the analog deck leaves out
FINAL_LINES = {"d": "xtx.xnrz.xfd", "db": "xtx.xnrz.xfdb", **{line: f"xtx.xpam.xf_{line}" for line in RESET_LINES}}
SETTLE_TIME = 2e-9  # serialiser settling on a static clock
PACKAGE_INDUCTORS = ("lpkg_vdd", "lpkg_vss")


def final_line_levels(vdd):
    values = dict(reset_cells())
    return {line: vdd * values[cell] for line, cell in FINAL_LINES.items()}


def partial_tx(keep, name, sources=()):
    """mobstak_tx of spice/tx.sp as subcircuit name with only the element cards that keep() accepts, plus sources."""
    cards, inside = [], False
    for line in (ROOT / "spice/tx.sp").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "mobstak_tx"]:
            inside = True
            cards.append([f".subckt {name} " + " ".join(words[2:])])
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and line.startswith("+"):
            cards[-1].append(line)
        elif inside:
            cards.append([line])
    if not inside:
        sys.exit("spice/tx.sp holds no subcircuit mobstak_tx")

    kept = [cards[0]]
    for card in cards[1:]:
        words = card[0].split()
        if not words or words[0].startswith("*") or keep(words[0].lower()):
            kept.append(card)
    if not any(card[0].split()[:1] == [part] for card in kept for part in DIGITAL_PART) and keep(DIGITAL_PART[0]):
        sys.exit("spice/tx.sp no longer holds the clock and serialiser instances")
    lines = [line for card in kept for line in card]
    lines += list(sources) + [f".ends {name}"]
    return "\n".join(lines) + "\n"


def supply_lines(vdd, currents=None):
    start = {name: f" ic={currents[name]:.6g}" if currents else "" for name in PACKAGE_INDUCTORS}
    return [
        "* SUPPLIES THROUGH THE PACKAGE",
        f"vsupply vdd_board 0 {vdd}",
        "rpkg_vdd vdd_board vdd_pkg 0.1",
        f"lpkg_vdd vdd_pkg vdd 1n{start['lpkg_vdd']}",
        "rpkg_vss vss vss_pkg 0.1",
        f"lpkg_vss vss_pkg 0 1n{start['lpkg_vss']}",
        "iref vdd_board iref 10u",
    ]


def channel_lines(state=None):
    """Both channels into their receivers, every channel inductor at the line current of state's far end."""
    currents = {}
    for far in ("rxn", "rxp"):
        line = state[f"{far}_p"] - state[f"{far}_n"] if state else 0
        currents[far] = f" idc_p={line / TERMINATION_OHM:.6g} idc_n={-line / TERMINATION_OHM:.6g}" if state else ""
    return [
        "* CHANNELS",
        "xpad_nrz_near txn_p txn_n pads",
        f"xchannel_nrz txn_p txn_n rxn_p rxn_n channel{currents['rxn']}",
        "xpad_nrz_far rxn_p rxn_n pads",
        "xterm_nrz rxn_p rxn_n rx_term",
        "xpad_pam_near txp_p txp_n pads",
        f"xchannel_pam txp_p txp_n rxp_p rxp_n channel{currents['rxp']}",
        "xpad_pam_far rxp_p rxp_n pads",
        "xterm_pam rxp_p rxp_n rx_term",
    ]


def logic_pins():
    return [f"nrz{k}" for k in range(8)] + [f"msb{k}" for k in range(8)] + [f"lsb{k}" for k in range(8)]


def clock_lines(vdd):
    """The bench's differential clock behind 50 ohm, a tanh of a sine that crosses and slews like a linear edge.

    A PULSE source would put a breakpoint on each of its corners, and each one restarts the time step small.
    """
    omega = 2 * np.pi / CLOCK_PERIOD
    gain = 2 / (omega * CLOCK_EDGE)
    swing = f"tanh({gain:.6g}*sin({omega:.10g}*(time-{CLOCK_RISE:.6g})))"
    return [
        "* BENCH CLOCK, 50 OHM SOURCES",
        f"bck_p ck_p_source 0 v={vdd / 2:.6g}*(1+{swing})",
        f"bck_n ck_n_source 0 v={vdd / 2:.6g}*(1-{swing})",
        "rck_p ck_p_source ck_p 50",
        "rck_n ck_n_source ck_n 50",
    ]


def tx_line(subckt):
    return ["xtx vdd vss ck_p ck_n iref txn_p txn_n txp_p txp_n clk_ser clk_word " + " ".join(logic_pins()),
            "+ " + " ".join(code_nets()) + f" {subckt}"]


def analog_deck(env):
    vdd = env["vdd"]
    sources = [f"vreset_{line} {line} vss {level}" for line, level in final_line_levels(vdd).items()]
    (env["folder"] / "tx_analog.sp").write_text(
        partial_tx(lambda instance: instance not in DIGITAL_PART, "mobstak_tx_analog", sources))
    includes = [env["header"], env["netlist"], ROOT / "benches/channel.sp"]
    includes += [ROOT / level for level in SPICE_LEVELS] + [env["folder"] / "tx_analog.sp"]
    lines = [f"* mobstak lane, operating point of the analog part at {env['name']}"]
    lines += [f".include {path}" for path in includes]
    lines += ["", *supply_lines(vdd), "", "* TRANSMITTER, SERIALISER OUTPUTS AT THE RESET SYMBOL",
              *tx_line("mobstak_tx_analog"), "", *channel_lines(), "",
              f".nodeset v(xtx.vm)={vdd / 2:.6f} v(xtx.vr1)={vdd / 3:.6f} v(xtx.vr2)={vdd / 6:.6f}",
              ".options klu", ".control", "set filetype=binary", "op", "write analog.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def digital_deck(env, die_vdd, die_vss):
    vdd = env["vdd"]
    (env["folder"] / "tx_digital.sp").write_text(
        partial_tx(lambda instance: instance in DIGITAL_PART, "mobstak_tx_digital"))
    includes = [env["header"], env["netlist"]] + [ROOT / level for level in SPICE_LEVELS]
    includes.append(env["folder"] / "tx_digital.sp")
    lines = [f"* mobstak lane, clocks and serialisers settling at {env['name']}"]
    lines += [f".include {path}" for path in includes]
    lines += ["", "* DIE SUPPLY, CLOCK AT ITS START LEVELS, LOGIC AT RESET",
              f"vdie_vdd vdd 0 {die_vdd:.6f}", f"vdie_vss vss 0 {die_vss:.6f}",
              "vck_p ck_p 0 0", f"vck_n ck_n 0 {vdd}"]
    lines += [f"vlogic_{pin} {pin} vss 0" for pin in logic_pins()]
    lines += ["", *tx_line("mobstak_tx_digital"), "", *reset_state(vdd), *divider_state(vdd), "",
              ".options klu", f".tran 10p {SETTLE_TIME:.3e} 0 20p uic", ".control", "set filetype=binary", "run",
              "write digital.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_voltages(plot, final=False):
    """Node voltages of a raw file's plot by node name, at its last point if final, skipping device-internal nodes."""
    voltages = {}
    for name, values in plot.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            voltages[name[2:-1]] = float(values[-1] if final else values[0])
    return voltages


def start_state(env):
    """Initial conditions on every node of the lane and the CPU time taken to find them."""
    folder = env["folder"]
    deck = folder / "analog.sp"
    deck.write_text(analog_deck(env))
    cpu = run_ngspice(deck)
    analog_plot = rawfile.read(folder / "analog.raw")
    analog = node_voltages(analog_plot)

    deck = folder / "digital.sp"
    deck.write_text(digital_deck(env, analog["vdd"], analog["vss"]))
    cpu += run_ngspice(deck)
    digital = node_voltages(rawfile.read(folder / "digital.raw"), final=True)

    # The digital deck's own sources drive its top-level nets, except the clocks that the dividers return
    state = dict(analog)
    state.update({node: value for node, value in digital.items() if node.startswith("xtx.")})
    state.update({node: digital[node] for node in ("clk_ser", "clk_word")})
    state.update({"ck_p": 0.0, "ck_p_source": 0.0, "ck_n": env["vdd"], "ck_n_source": env["vdd"]})
    currents = {name: float(analog_plot[f"i({name})"][0]) for name in PACKAGE_INDUCTORS}
    needed = ("xtx.vm", "xtx.vr1", "xtx.vr2", "vdd", "rxn_p", "rxn_n", "rxp_p", "rxp_n", "xtx.d", "xtx.h0")
    missing = [node for node in needed if node not in state]
    if missing:
        sys.exit(f"start state lacks {', '.join(missing)}")
    return state, currents, cpu


def initial_conditions(state):
    conditions = [f"v({node})={value:.6g}" for node, value in sorted(state.items())]
    return [".ic " + " ".join(conditions[k:k + 6]) for k in range(0, len(conditions), 6)]


def lane_deck(env, stop, state, currents):
    vdd = env["vdd"]
    delay = LOGIC_DELAY_NS[env["process"]] * 1e-9
    probes = {"rxn_p", "rxn_n", "rxp_p", "rxp_n", "xtx.vm", "xtx.vr1", "xtx.vr2", "vdd_board", "vdd", "vss"}
    for clock, _, data in stage_probes().values():
        probes.add(clock)
        probes.update(data)
    saves = " ".join(f"v({net})" for net in sorted(probes)) + " i(vsupply)"
    includes = [env["header"], env["netlist"], ROOT / "build/lib/sc_hd.spice", ROOT / "benches/channel.sp",
                ROOT / "benches/logic_bridge.sp"] + [ROOT / level for level in SPICE_LEVELS]
    lines = [f"* mobstak lane at {env['name']}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        *supply_lines(vdd, currents),
        "",
        *clock_lines(vdd),
        "",
        "* LOGIC",
        "* The lane starts from its settled state with the stack on (stack_en tied high in mobstak_tx), so its logic",
        "* has no hold of stack_en and no wake after it. The bridge's release pulses take the logic through reset",
        "* and the word domain's release, so the first clk_ser edge takes the first word.",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 1e-12} {vdd})",
        f"xlogic clk_ser clk_word rst_n vss vss {' '.join(logic_pins())} vdd vss logic_bridge logic_delay={delay}",
        "+ released=1",
        "",
        "* TRANSMITTER",
        *tx_line("mobstak_tx"),
        "",
        *channel_lines(state),
        "",
        "* START STATE",
        *initial_conditions(state),
        "",
        f".save {saves}",
        "* KLU runs this deck about three times faster than the default solver. A charge tolerance of 0.1 pC and a",
        "* relative tolerance of 0.2% halve its time steps again against the defaults.",
        ".options klu reltol=2e-3 chgtol=1e-13",
        f".tran {STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e} uic",
        ".control",
        "set filetype=binary",
        "* ngspice cuts the truncation tolerance to 1 for a deck with XSPICE devices. Back at its default of 7 the",
        "* step sits at the 20 ps ceiling, which halves the Newton iterations, and RLM reads about 0.006 below a",
        "* run at 1 with the default tolerances.",
        "set xtrtol=7",
        "run",
        "rusage all",
        "write lane.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def operating_point_cpu(log):
    """CPU seconds of the transient's own operating point, from the statistics that rusage prints."""
    times = {}
    for line in log.splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() in ("Total analysis time (seconds)", "Transient analysis time"):
            times[key.strip()] = float(value)
    if len(times) != 2:
        raise ValueError("the ngspice log holds no analysis times")
    return times["Total analysis time (seconds)"] - times["Transient analysis time"]


def transient_counts(log):
    """Newton iterations, accepted and rejected time points of the transient, from the statistics of rusage."""
    return rusage_counts(log, {"Transient iterations": "iterations", "Accepted timepoints": "time_points",
                               "Rejected timepoints": "rejected_points"}, may_be_zero={"rejected_points"})


def stage(text, cpu=None):
    """One line on stderr as a stage of the bench starts or ends."""
    print(f"lane: {text}" + ("" if cpu is None else f", {cpu:.0f} CPU s"), file=sys.stderr, flush=True)


def differential(data, positive, negative):
    return data[f"v({positive})"] - data[f"v({negative})"]


# FIGURES
def bit_figures(nrz_result, pam_result):
    return {"bit_errors": nrz_result.bit_errors + pam_result.bit_errors,
            "nrz_symbols": nrz_result.compared, "pam4_symbols": pam_result.compared}


def eye_figures(time, nrz, pam, start, nrz_latency, pam_latency):
    """Eye heights, widths and RLM of both far ends over the compared window, at the latencies of compare_bits."""
    nrz_sent = np.roll(prbs.prbs7_bits(127), -nrz_latency)[:COMPARED]
    pam_sent = np.roll(prbs.prbs7_pam4_levels(127), -pam_latency)[:COMPARED]
    nrz_eye = measure.eye(time, nrz, UI, start, nrz_sent, 2)
    pam_eye = measure.eye(time, pam, UI, start, pam_sent, 4)
    return {
        "nrz_eye_height_mv": 1e3 * nrz_eye.height,
        "nrz_eye_width_ui": nrz_eye.width,
        "pam4_eye_height_mv": 1e3 * pam_eye.height,
        "pam4_eye_width_ui": pam_eye.width,
        "rlm": measure.rlm(measure.level_means(time, pam, UI, start, pam_sent, 4, pam_eye.phase)),
        "rlm_linear_isi": measure.rlm(measure.linear_fit_levels(
            np.interp(start + (np.arange(COMPARED) + pam_eye.phase) * UI, time, pam), pam_sent)),
    }


def dc_rlm(resistance, vm, vr1, vr2, series=TERMINATION_OHM + legs.CHANNEL_DC_OHM):
    """RLM of the PAM4 lane's DC levels, from the legs' V/I at their codes and the rails' means."""
    if not all(value > 0 for value in (vm, vr1 - vr2, *resistance.values())):
        raise ValueError(f"dc RLM: rails {vm:.4g}, {vr1:.4g}, {vr2:.4g} V and legs {resistance} must be positive")
    outer = vm / (resistance["hsd_up"] + resistance["hsd_dn"] + series)
    inner = (vr1 - vr2) / (resistance["lsd_src"] + resistance["lsd_snk"] + series)
    return measure.rlm([-outer, -inner, inner, outer])


def rlm_split_figures(time, data, start, table, codes):
    """The DC part of the RLM split: HSD and LSD legs against 50 ohm, VR1 - VR2 against VM / 3, and their RLM."""
    stop = start + COMPARED * UI
    die_vss = data["v(vss)"]
    rails = {net: measure.mean_offset(time, data[f"v(xtx.{net})"] - die_vss, start, stop, 0)
             for net in ("vm", "vr1", "vr2")}
    resistance = {leg: table[leg, codes[leg]] for leg in ("hsd_up", "hsd_dn", "lsd_src", "lsd_snk")}
    return {
        "hsd_leg_error_pct": 100 * ((resistance["hsd_up"] + resistance["hsd_dn"]) / 100 - 1),
        "lsd_leg_error_pct": 100 * ((resistance["lsd_src"] + resistance["lsd_snk"]) / 100 - 1),
        "inner_rail_error_pct": 100 * (3 * (rails["vr1"] - rails["vr2"]) / rails["vm"] - 1),
        "rlm_dc": dc_rlm(resistance, rails["vm"], rails["vr1"], rails["vr2"]),
    }


def model_eye_error_pct(model_nrz_mv, model_pam4_mv, nrz_mv, pam4_mv):
    """Larger difference of the model's and the transistor lane's eye heights, as a share of the lane's eye."""
    heights = np.array([model_nrz_mv, model_pam4_mv, nrz_mv, pam4_mv], dtype=float)
    if not np.isfinite(heights).all():
        raise ValueError("eye heights must be finite")
    if not (nrz_mv > 0 and pam4_mv > 0):
        raise ValueError("the transistor lane's eyes must be open to serve as the reference")
    return 100 * max(abs(model_nrz_mv - nrz_mv) / nrz_mv, abs(model_pam4_mv - pam4_mv) / pam4_mv)


def energy_pj_per_bit(time, board_vdd, supply_amps, start):
    """Energy that the board supply delivers over the compared window per aggregate bit.

    Every UI carries three bits, one on the NRZ lane and two on the PAM4 lane.
    """
    stop = start + COMPARED * UI
    return 1e12 * measure.energy_per_bit(time, board_vdd, supply_amps, start, stop, 3 * COMPARED)


def supply_figures(time, data, start, vdd):
    """Regulator ripple, VM offset, die supply ripple and energy over the compared window, from the lane's plot."""
    # The regulators hold their outputs against the die's own VSS, which moves with the package, so their ripple
    # and VM's mean are taken against it.
    stop = start + COMPARED * UI
    die_vss = data["v(vss)"]
    figures = {}
    for name, net in (("vm_ripple_mvpp", "xtx.vm"), ("source_ripple_mvpp", "xtx.vr1"), ("sink_ripple_mvpp", "xtx.vr2")):
        figures[name] = 1e3 * measure.ripple(time, data[f"v({net})"] - die_vss, start, stop)
    figures["vm_offset_mv"] = 1e3 * measure.mean_offset(time, data["v(xtx.vm)"] - die_vss, start, stop, vdd / 2)
    figures["die_supply_ripple_mvpp"] = 1e3 * measure.ripple(time, data["v(vdd)"] - die_vss, start, stop)
    figures["energy_pj_per_bit"] = energy_pj_per_bit(time, data["v(vdd_board)"], data["i(vsupply)"], start)
    return figures


def stage_margin_pct(time, clock, signals, period, start, threshold):
    """Settling margin of one latch-mux stage over the compared window, in percent of its clock period.

    Every stage captures on the falling edge of its clock.
    """
    # Keep to the compared window, because the logic's buffers glitch as the run starts from its initial
    # conditions and that edge would count as data.
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if any(wave.shape != time.shape for wave in [clock, *signals]):
        raise ValueError("every waveform must have exactly the points of time")
    if not np.isfinite(time).all():
        raise ValueError("time holds NaN or infinite values")
    inside = (time >= start) & (time <= start + COMPARED * UI)
    margin = measure.settling_margin(time[inside], [signal[inside] for signal in signals], clock[inside],
                                     CAPTURE_EDGE, period, threshold)
    return 100 * margin


def settling_figures(time, data, start, vdd):
    """Settling margin of each serialiser stage, from the lane's plot."""
    figures = {}
    for name, (clock, period, nets) in stage_probes().items():
        signals = [data[f"v({net})"] for net in nets]
        figures[f"{name}_pct"] = stage_margin_pct(time, data[f"v({clock})"], signals, period, start, vdd / 2)
    return figures


def lane():
    env = corner()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # codes that the logic finds on the model at this corner
    stage(f"impedance codes from the model's calibration at {env['name']}")
    model_cpu = cpu_seconds()
    table = legs.leg_resistance(env)
    codes, model_result = model.calibrate(env, table)
    stage("codes " + " ".join(f"{leg} {code}" for leg, code in codes.items()), cpu_seconds() - model_cpu)
    IMPEDANCE_CODES.update({legs.CODE_OF[leg]: code for leg, code in codes.items()})

    start = PREAMBLE_UI * UI
    stop = start + (COMPARED + 2) * UI
    stage(f"start state at {env['name']}, analog operating point and 2 ns of clocks and serialisers")
    state, currents, start_cpu = start_state(env)
    stage("start state done", start_cpu)
    stage(f"transient of {1e9 * stop:.1f} ns, {COMPARED} symbols compared per lane from {1e9 * start:.1f} ns")
    deck = folder / "lane.sp"
    deck.write_text(lane_deck(env, stop, state, currents))
    cpu = run_ngspice(deck)
    log = deck.with_suffix(".log").read_text()
    op_cpu = start_cpu + operating_point_cpu(log)
    counts = transient_counts(log)
    stage(f"transient done, {counts['iterations']} iterations over {counts['time_points']} time points", cpu)
    stage("measurement and the model's eyes")
    measure_cpu = cpu_seconds()
    data = rawfile.read(folder / "lane.raw")
    time = data["time"]

    # bits
    nrz = differential(data, "rxn_p", "rxn_n")
    pam = differential(data, "rxp_p", "rxp_n")
    nrz_result = measure.compare_bits(time, nrz, UI, start, COMPARED, prbs.prbs7_bits(127), 2)
    pam_result = measure.compare_bits(time, pam, UI, start, COMPARED, prbs.prbs7_pam4_levels(127), 4)
    figures = bit_figures(nrz_result, pam_result)

    # eyes
    if nrz_result.latency is None or pam_result.latency is None:
        print("no alignment with the PRBS7 reference, so eyes and level means were not measured", file=sys.stderr)
    else:
        figures.update(eye_figures(time, nrz, pam, start, nrz_result.latency, pam_result.latency))

        # the model's eyes over the same PRBS7 symbols, counted from reset as here
        model_result.update(model.lane_figures(folder / "model", pam_result.latency))
        model_nrz = model_result["model_nrz_eye_height_mv"]
        model_pam = model_result["model_pam4_eye_height_mv"]
        if figures["nrz_eye_height_mv"] > 0 and figures["pam4_eye_height_mv"] > 0:
            figures["model_eye_error_pct"] = model_eye_error_pct(
                model_nrz, model_pam, figures["nrz_eye_height_mv"], figures["pam4_eye_height_mv"])
        else:
            print("a transistor eye is closed, so model agreement was not measured", file=sys.stderr)
        figures["model_nrz_eye_height_mv"] = model_nrz
        figures["model_pam4_eye_height_mv"] = model_pam

    figures.update(supply_figures(time, data, start, env["vdd"]))
    figures.update(rlm_split_figures(time, data, start, table, codes))
    figures.update(settling_figures(time, data, start, env["vdd"]))

    figures.update({f"code_{leg}": code for leg, code in codes.items()})
    figures.update(counts)
    figures["cpu_s"] = start_cpu + cpu
    figures["op_cpu_s"] = op_cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    measure.plot_eye(time, nrz, UI, start, COMPARED, folder / "eye_nrz.png", f"NRZ far end, {env['name']}")
    measure.plot_eye(time, pam, UI, start, COMPARED, folder / "eye_pam4.png", f"PAM4 far end, {env['name']}")
    stage("measurement done", cpu_seconds() - measure_cpu)


if __name__ == "__main__":
    lane()
