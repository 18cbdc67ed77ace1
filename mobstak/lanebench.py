import sys

import numpy as np

from mobstak import measure, prbs, rawfile
from mobstak.sim import ROOT, SPICEINIT, corner, run_ngspice

UI = 500e-12
PREAMBLE_UI = 40
COMPARED = 127
RESET_RELEASE = 1e-9

# NOMINAL CODES
# Impedance codes stand at the design's nominal values until calibration exists.
IMPEDANCE_CODES = {"zu": 7, "zd": 6, "hu": 7, "hd": 7, "ls": 7, "lk": 7}
LOAD_CODE = 5
MIDPOINT_CODE = 4

# Routed clock-to-output budget of the logic, by process (ns). The flow must constrain its outputs to these.
LOGIC_DELAY_NS = {"tt": 1.0, "ss": 1.6, "ff": 0.7}

SPICE_LEVELS = ["spice/clocks.sp", "spice/ser_nrz.sp", "spice/ser_pam.sp", "spice/driver.sp",
                "spice/regulators.sp", "spice/tx.sp"]

def code_nets():
    nets = []
    for prefix in ["zu", "zd", "hu", "hd", "ls", "lk"]:
        nets += ["vdd" if IMPEDANCE_CODES[prefix] >> bit & 1 else "vss" for bit in range(4)]
    nets += ["vdd" if LOAD_CODE >> bit & 1 else "vss" for bit in range(3)]
    nets += ["vdd" if MIDPOINT_CODE >> bit & 1 else "vss" for bit in range(3)]
    return nets


# STAGE PROBES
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
# holds through clocked feedback, so each has two states at the operating point. Its node pair is held at the state
# that the logic's reset output (NRZ 0, PAM4 -3) gives, which agrees with what drives it. The regulator outputs get
# their stated start values as nodesets only, because holding them during the operating point would open their loops.
LATCH_NODES = {"a": 0, "an": 1, "b": 0, "bn": 1, "c": 0, "cn": 1}
RESET_LINES = {"h3": 0, "h2": 0, "h1": 0, "h0": 1, "s1": 1, "s2": 0}


def reset_state(vdd):
    cells = [(f"xtx.xnrz.xq{k}", 0, LATCH_NODES) for k in range(4)]
    cells += [(f"xtx.xnrz.xh{k}", 0, LATCH_NODES) for k in range(2)]
    cells += [("xtx.xnrz.xfd", 0, LATCH_NODES), ("xtx.xnrz.xfdb", 1, LATCH_NODES)]
    cells += [(f"xtx.xpam.xq{bit}{k}", 0, LATCH_NODES) for bit in "ml" for k in range(4)]
    for line, value in RESET_LINES.items():
        cells += [(f"xtx.xpam.xh{k}_{line}", value, LATCH_NODES) for k in range(2)]
        cells.append((f"xtx.xpam.xf_{line}", value, LATCH_NODES))
    conditions = []
    for instance, value, nodes in cells:
        for node, inverted in nodes.items():
            conditions.append(f"v({instance}.{node})={vdd if value ^ inverted else 0}")
    return [".ic " + " ".join(conditions[k:k + 6]) for k in range(0, len(conditions), 6)]


def lane_deck(env, stop):
    vdd = env["vdd"]
    delay = LOGIC_DELAY_NS[env["process"]] * 1e-9
    logic_pins = " ".join([f"nrz{k}" for k in range(8)] + [f"msb{k}" for k in range(8)] + [f"lsb{k}" for k in range(8)])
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
        "* SUPPLIES THROUGH THE PACKAGE",
        f"vsupply vdd_board 0 {vdd}",
        "rpkg_vdd vdd_board vdd_pkg 0.1",
        "lpkg_vdd vdd_pkg vdd 1n",
        "rpkg_vss vss vss_pkg 0.1",
        "lpkg_vss vss_pkg 0 1n",
        "iref vdd_board iref 10u",
        "",
        "* BENCH CLOCK, 50 OHM SOURCES",
        f"vck_p ck_p_source 0 pulse(0 {vdd} 100p 50p 50p 450p 1n)",
        f"vck_n ck_n_source 0 pulse({vdd} 0 100p 50p 50p 450p 1n)",
        "rck_p ck_p_source ck_p 50",
        "rck_n ck_n_source ck_n 50",
        "",
        "* LOGIC",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 100e-12} {vdd})",
        f"xlogic clk_ser clk_word rst_n vss vss {logic_pins} vdd vss logic_bridge logic_delay={delay}",
        "",
        "* TRANSMITTER",
        "xtx vdd vss ck_p ck_n iref txn_p txn_n txp_p txp_n clk_ser clk_word " + logic_pins,
        "+ " + " ".join(code_nets()) + " mobstak_tx",
        "",
        "* CHANNELS",
        "xpad_nrz_near txn_p txn_n pads",
        "xchannel_nrz txn_p txn_n rxn_p rxn_n channel",
        "xpad_nrz_far rxn_p rxn_n pads",
        "xterm_nrz rxn_p rxn_n rx_term",
        "xpad_pam_near txp_p txp_n pads",
        "xchannel_pam txp_p txp_n rxp_p rxp_n channel",
        "xpad_pam_far rxp_p rxp_n pads",
        "xterm_pam rxp_p rxp_n rx_term",
        "",
        "* REGULATOR START",
        f".nodeset v(xtx.vm)={vdd / 2:.6f} v(xtx.vr1)={vdd / 3:.6f} v(xtx.vr2)={vdd / 6:.6f}",
        *reset_state(vdd),
        "",
        f".save {saves}",
        "* KLU runs this deck about three times faster than the default solver",
        ".options klu",
        f".tran 2p {stop:.4e} 0 5p",
        ".control",
        "set filetype=binary",
        "run",
        "write lane.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def differential(data, positive, negative):
    return data[f"v({positive})"] - data[f"v({negative})"]


def lane():
    env = corner()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    start = PREAMBLE_UI * UI
    stop = start + (COMPARED + 2) * UI
    deck = folder / "lane.sp"
    deck.write_text(lane_deck(env, stop))
    cpu = run_ngspice(deck)
    data = rawfile.read(folder / "lane.raw")
    time = data["time"]
    figures = {}

    # bits
    nrz = differential(data, "rxn_p", "rxn_n")
    pam = differential(data, "rxp_p", "rxp_n")
    nrz_reference = prbs.prbs7_bits(127)
    pam_reference = prbs.prbs7_pam4_levels(127)
    nrz_result = measure.compare_bits(time, nrz, UI, start, COMPARED, nrz_reference, 2)
    pam_result = measure.compare_bits(time, pam, UI, start, COMPARED, pam_reference, 4)
    figures["bit_errors"] = nrz_result.bit_errors + pam_result.bit_errors
    figures["nrz_symbols"] = nrz_result.compared
    figures["pam4_symbols"] = pam_result.compared

    # eyes
    if nrz_result.latency is None or pam_result.latency is None:
        print("no alignment with the PRBS7 reference, so eyes and level means were not measured", file=sys.stderr)
    else:
        nrz_sent = np.roll(nrz_reference, -nrz_result.latency)[:COMPARED]
        pam_sent = np.roll(pam_reference, -pam_result.latency)[:COMPARED]
        nrz_eye = measure.eye(time, nrz, UI, start, nrz_sent, 2)
        pam_eye = measure.eye(time, pam, UI, start, pam_sent, 4)
        figures["nrz_eye_height_mv"] = 1e3 * nrz_eye.height
        figures["nrz_eye_width_ui"] = nrz_eye.width
        figures["pam4_eye_height_mv"] = 1e3 * pam_eye.height
        figures["pam4_eye_width_ui"] = pam_eye.width
        figures["rlm"] = measure.rlm(measure.level_means(time, pam, UI, start, pam_sent, 4, pam_eye.phase))

    # supplies
    # The regulators hold their outputs against the die's own VSS, which moves with the package, so their ripple
    # and VM's mean are taken against it.
    stop_window = start + COMPARED * UI
    die_vss = data["v(vss)"]
    for name, net in (("vm_ripple_mvpp", "xtx.vm"), ("source_ripple_mvpp", "xtx.vr1"), ("sink_ripple_mvpp", "xtx.vr2")):
        figures[name] = 1e3 * measure.ripple(time, data[f"v({net})"] - die_vss, start, stop_window)
    figures["vm_offset_mv"] = 1e3 * measure.mean_offset(time, data["v(xtx.vm)"] - die_vss, start, stop_window,
                                                        env["vdd"] / 2)
    figures["die_supply_ripple_mvpp"] = 1e3 * measure.ripple(time, data["v(vdd)"] - die_vss, start, stop_window)
    figures["energy_pj_per_bit"] = 1e12 * measure.energy_per_bit(
        time, data["v(vdd_board)"], data["i(vsupply)"], start, stop_window, 3 * COMPARED)

    # serialiser timing
    for name, (clock, period, nets) in stage_probes().items():
        signals = [data[f"v({net})"] for net in nets]
        figures[f"{name}_pct"] = 100 * measure.settling_margin(
            time, signals, data[f"v({clock})"], "fall", period, env["vdd"] / 2)

    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    measure.plot_eye(time, nrz, UI, start, COMPARED, folder / "eye_nrz.png", f"NRZ far end, {env['name']}")
    measure.plot_eye(time, pam, UI, start, COMPARED, folder / "eye_pam4.png", f"PAM4 far end, {env['name']}")


if __name__ == "__main__":
    lane()
