import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from mobstak import measure, prbs, rawfile

ROOT = Path(__file__).resolve().parent.parent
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

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def corner():
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": Path(os.environ["SIGNOFF_DIR"]),
    }


def code_nets():
    nets = []
    for prefix in ["zu", "zd", "hu", "hd", "ls", "lk"]:
        nets += ["vdd" if IMPEDANCE_CODES[prefix] >> bit & 1 else "vss" for bit in range(4)]
    nets += ["vdd" if LOAD_CODE >> bit & 1 else "vss" for bit in range(3)]
    nets += ["vdd" if MIDPOINT_CODE >> bit & 1 else "vss" for bit in range(3)]
    return nets


def run_ngspice(deck_path):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = deck_path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    # ngspice only warns when an initial condition names a missing node, which would silently drop the start state
    lines = [line.lower() for line in (result.stdout + result.stderr).splitlines()]
    failed = result.returncode != 0 or any(
        line.startswith(("error", "fatal")) or "non-existent node" in line for line in lines)
    if failed:
        sys.exit(f"ngspice failed on {deck_path.name}, see {log}")
    return cpu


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


# LEG RESISTANCE AGAINST CODE
# Each leg is held at its service point: rail and pin as shares of VDD, the pin at its level at tt.
LEGS = {
    "nrz_up": ("txn_p", "vdd", 1, 7 / 8),
    "nrz_dn": ("txn_n", "vm", 1 / 2, 5 / 8),
    "hsd_up": ("txp_p", "vm", 1 / 2, 3 / 8),
    "hsd_dn": ("txp_n", "vss", 0, 1 / 8),
    "lsd_src": ("txp_p", "vr1", 1 / 3, 7 / 24),
    "lsd_snk": ("txp_n", "vr2", 1 / 6, 5 / 24),
}
PMOS_GROUPS = ("nrz_up", "nrz_dn")
STACK_GROUPS = ["nrz_up_p", "nrz_dn_p", "nrz_up_n", "nrz_dn_n", "hsd_up_p", "hsd_dn_p", "lsd_src_p", "lsd_snk_p",
                "hsd_up_n", "hsd_dn_n", "lsd_src_n", "lsd_snk_n", "s1", "s2"]
LEG_SETS = [("nrz_up", "nrz_dn", "hsd_up", "hsd_dn"), ("lsd_src", "lsd_snk")]


def leg_deck(env):
    vdd = env["vdd"]
    lines = [f"* leg resistance at {env['name']}", f".include {env['header']}", f".include {env['netlist']}",
             f"vdd vdd 0 {vdd}", f"vvm vm 0 {vdd / 2}", f"vvr1 vr1 0 {vdd / 3}", f"vvr2 vr2 0 {vdd / 6}",
             "vvss vss 0 0", f"vgon_n on_n 0 {vdd}", "vgoff_n off_n 0 0",
             "vgon_p on_p 0 0", f"vgoff_p off_p 0 {vdd}"]
    probes = []
    for index, legs in enumerate(LEG_SETS):
        for code in range(16):
            tag = f"s{index}c{code}"
            pins = {}
            for leg in legs:
                pin, _, _, share = LEGS[leg]
                pins[pin] = share
            gates = []
            for group in STACK_GROUPS:
                leg, side = group.rsplit("_", 1) if group not in ("s1", "s2") else (group, "")
                kind = "p" if leg in PMOS_GROUPS else "n"
                pin = ("txn_" if leg in PMOS_GROUPS else "txp_") + side
                active = leg in legs and LEGS[leg][0] == pin
                for bit in range(5):
                    on = active and (bit == 0 or code >> (bit - 1) & 1)
                    gates.append(f"{'on' if on else 'off'}_{kind}")
            for pin in ("txn_p", "txn_n", "txp_p", "txp_n"):
                share = pins.get(pin, 0.5)
                lines.append(f"v{pin}_{tag} {pin}_{tag} 0 {share * vdd:.6f}")
            lines.append(f"x{tag} vdd vm vr1 vr2 vss " + " ".join(f"{pin}_{tag}" for pin in ("txn_p", "txn_n", "txp_p", "txp_n")))
            lines.append("+ " + " ".join(gates) + " stack")
            for leg in legs:
                probes.append((leg, code, f"v{LEGS[leg][0]}_{tag}"))
    lines += [".control", "op"]
    lines += [f"echo leg {leg} {code} $&i({source})" for leg, code, source in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leg_resistance(env):
    folder = env["folder"] / "legs"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "legs.sp"
    deck.write_text(leg_deck(env))
    run_ngspice(deck)
    table = {}
    for line in deck.with_suffix(".log").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "leg":
            leg, code, current = words[1], int(words[2]), abs(float(words[3]))
            _, _, rail, share = LEGS[leg]
            table[leg, code] = abs(rail - share) * env["vdd"] / current
    if len(table) != 16 * len(LEGS):
        sys.exit(f"leg resistance: {len(table)} of {16 * len(LEGS)} values read, see {deck.with_suffix('.log')}")
    return table


def dc_levels(table, env, channel_series):
    """Far-end DC levels of both lanes at the nominal codes, in mV."""
    def level(high, low, swing):
        return 1e3 * swing * 100 / (table[high, IMPEDANCE_CODES[CODE_OF[high]]]
                                    + table[low, IMPEDANCE_CODES[CODE_OF[low]]] + channel_series + 100)
    vdd = env["vdd"]
    nrz = level("nrz_up", "nrz_dn", vdd / 2)
    outer = level("hsd_up", "hsd_dn", vdd / 2)
    inner = level("lsd_src", "lsd_snk", vdd / 6)
    return [-nrz, nrz], [-outer, -inner, inner, outer]


CODE_OF = {"nrz_up": "zu", "nrz_dn": "zd", "hsd_up": "hu", "hsd_dn": "hd", "lsd_src": "ls", "lsd_snk": "lk"}


def blocks():
    from mobstak import channel

    env = corner()
    env["folder"].mkdir(parents=True, exist_ok=True)
    figures = {"channel_loss_db": channel.insertion_loss_db(env["header"], folder=env["folder"] / "channel")}

    table = leg_resistance(env)
    for (leg, code), ohms in sorted(table.items()):
        figures[f"r_{leg}_code{code}_ohm"] = ohms

    # eye budget by peak distortion
    response = channel.pulse_response(header=env["header"], folder=env["folder"] / "pulse")
    channel_series = 100 / response.step - 200
    nrz_levels, pam_levels = dc_levels(table, env, channel_series)
    figures["budget_nrz_eye_mv"] = channel.peak_distortion_eye(nrz_levels, response.samples)
    figures["budget_pam4_eye_mv"] = channel.peak_distortion_eye(pam_levels, response.samples)
    figures["pulse_cursor"] = response.cursor
    figures["pulse_isi"] = response.isi

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("lane", "blocks"):
        sys.exit("usage: python3 -m mobstak.lanebench lane|blocks")
    {"lane": lane, "blocks": blocks}[sys.argv[1]]()
