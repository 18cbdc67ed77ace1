import sys
from pathlib import Path

import numpy as np

from mobstak import rawfile
from mobstak.legs import CHANNEL_DC_OHM, CODE_KEYS, LEGS, SYMBOLS
from mobstak.legs import gate_nets as stack_gate_nets
from mobstak.sim import ROOT, SPICEINIT, corner, run_ngspice, rusage_counts

LEG_ORDER = ["nrz_up", "nrz_dn", "hsd_up", "hsd_dn", "lsd_src", "lsd_snk"]  # zq_sel order
STATUS = ["done", "busy", "ref_low", "ref_high", "timeout"] + [f"end_{leg}" for leg in LEG_ORDER]
TARGET_OHM = 50.0
CLOCK_PERIOD = 8e-9
RESET_RELEASE = 200e-9
STOP_TIME = 40e-6  # past the sequencer's overall time-out of 4096 cycles
LOGIC_DELAY = 1e-9
STEP_CEILING = 4e-9
TRUNCATION_TOLERANCE = 2

# REGISTER READ-BACK
# After done the bench reads the registers as software would. The address counts up by one every two word clock
# cycles from bench sources, and done stops the run through a slow RC, so every address comes by after done.
SLOT = 2 * CLOCK_PERIOD
STOP_DELAY_OHM = 150e3  # with 1 pF, 90% after 345 ns, more than the 256 ns of one address cycle
CODE_ADDRESS = {leg: 3 + index for index, leg in enumerate(LEG_ORDER)}
STATUS_ADDRESS = 10
END_ADDRESS = 11
LIVE = [f"sel{k}" for k in range(3)] + [f"code{k}" for k in range(4)] + ["swap", "strobe", "zq_en"]
OUTPUTS = LIVE + [f"rdata{k}" for k in range(8)] + ["done"]  # dout of rtl/zq_cosim.v, bit 0 first

# IP RAILS
# Every deck holds the transmitter's own supply path: the package, the references and regulators at the
# midpoint code that bench lane uses, and the decoupling.
MIDPOINT_CODE = 4
PARK_GROUPS = ["nrz_up_p", "nrz_dn_n"] + SYMBOLS["+3"].split()  # NRZ 1 and PAM4 +3
FAR_END_OHM = 100 + CHANNEL_DC_OHM
KEY_LEG = {key: leg for leg, key in CODE_KEYS.items() if leg in LEGS}
CODE_LEGS = {group: KEY_LEG[key] for group, key in CODE_KEYS.items()}  # leg types and load switches

# LEVELS OF THE IMPEDANCE DECK
# One transmitter per level, each on its own rails. The lane under test has its pins held at their service
# voltages, and the other lane sends a static symbol into its far end's DC resistance.
LEVELS = {
    "nrz_1": ("txn", ["nrz_up_p", "nrz_dn_n"]),
    "nrz_0": ("txn", ["nrz_dn_p", "nrz_up_n"]),
    **{f"pam_{name}": ("txp", SYMBOLS[symbol].split())
       for symbol, name in [("+3", "p3"), ("+1", "p1"), ("-1", "m1"), ("-3", "m3")]},
}
STATIC = {"txn": ["nrz_up_p", "nrz_dn_n"], "txp": SYMBOLS["+3"].split()}
PINS = ["txn_p", "txn_n", "txp_p", "txp_n"]
REFERENCE_OHM = 100.0

# DIFFERENTIAL SWEEPS
# The linear sweep adds points every 50 MHz, so every band edge is a point of the sweeps.
DIFFERENTIAL_SWEEPS = {"band": ("dec 40", 1e6, 1e9), "named": ("lin 20", 50e6, 1e9)}  # table, sweep, start, stop
RETURN_LOSS_BANDS = {"low": (1e6, 500e6), "high": (500e6, 1e9)}

# TEMPERATURE
# Calibration holds while the die stays within 30 C of the temperature it ran at.
TEMPERATURE_SHIFT = 30
TEMPERATURE_RANGE = (-20, 85)
SWEEP = range(-20, 86, 15)  # make impedance-temperature


def rail_lines(vdd, tag=""):
    """Package supply, references, regulators and decoupling of one transmitter, its nets ending in tag."""
    mid = " ".join(f"vdd{tag}" if MIDPOINT_CODE >> bit & 1 else f"vss{tag}" for bit in range(3))
    return [
        f"vsupply{tag} vdd_board{tag} 0 {vdd}",
        f"rpkg_vdd{tag} vdd_board{tag} vdd_pkg{tag} 0.1",
        f"lpkg_vdd{tag} vdd_pkg{tag} vdd{tag} 1n",
        f"rpkg_vss{tag} vss{tag} vss_pkg{tag} 0.1",
        f"lpkg_vss{tag} vss_pkg{tag} 0 1n",
        f"iref{tag} vdd_board{tag} iref{tag} 10u",
        f"xregulators{tag} iref{tag} {mid} vm{tag} vr1{tag} vr2{tag} vdd{tag} vss{tag} regulators",
        f"xdecap{tag} vdd{tag} vss{tag} decap",
    ]


def rail_nodeset(vdd, tag=""):
    return f".nodeset v(vm{tag})={vdd / 2:.6f} v(vr1{tag})={vdd / 3:.6f} v(vr2{tag})={vdd / 6:.6f}"


def stack_lines(tag, on_groups, codes, pins):
    """A stack on the rails ending in tag with on_groups conducting, its gates tied to the die's own rails."""
    group_codes = {group: codes[leg] for group, leg in CODE_LEGS.items()}
    level = {"on_n": f"vdd{tag}", "off_n": f"vss{tag}", "on_p": f"vss{tag}", "off_p": f"vdd{tag}"}
    gates = [level[net] for net in stack_gate_nets(on_groups, group_codes)]
    rails = " ".join(f"{rail}{tag}" for rail in ("vdd", "vm", "vr1", "vr2", "vss"))
    return [f"xstack{tag} {rails} {' '.join(pins)}", "+ " + " ".join(gates) + " stack_metal"]


# PARKED LANES
# Conducting paths of the parked stack (NRZ 1, PAM4 +3), each between two nets of the calibration deck.
PARKED_PATHS = {"nrz_up": ("vdd", "txn_p"), "nrz_dn": ("txn_n", "vm"), "hsd_up": ("vm", "txp_p"),
                "hsd_dn": ("txp_n", "vss"), "s1": ("vr1", "vr2")}

# The impedance deck's operating points start from the parked deck's pass gates, which every level shares to
# within about 15 mV. Without them each of its operating points falls back on gmin stepping, about 1000 iterations.
# With them every one converged directly at tt and in one ss_hot mismatch sample, but two of nine did in the other
# and none at ss_hot without mismatch, where each then took 200 iterations more than before.
PASS_GATES = ["xmid.pg", "xsrc.gate", "xsnk.gate"]


def parked_deck(env):
    """Operating point of the parked stack at the reset codes on the transmitter's rails."""
    vdd = env["vdd"]
    lines = [f"* mobstak parked stack on its own rails, {env['name']}", f".include {env['header']}",
             f".include {env['netlist']}", f".include {ROOT / 'spice/regulators.sp'}",
             f".include {ROOT / 'spice/stack_metal.sp'}", "", *rail_lines(vdd),
             "vprobe_vr1 vr1 vr1_stack 0", "vprobe_vr2 vr2 vr2_stack 0"]
    stack = stack_lines("", PARK_GROUPS, {leg: 8 for leg in LEG_ORDER}, PINS)
    stack[0] = stack[0].replace(" vr1 vr2 ", " vr1_stack vr2_stack ")
    lines += stack + [f"rfar_nrz txn_p txn_n {FAR_END_OHM:.4g}", f"rfar_pam txp_p txp_n {FAR_END_OHM:.4g}",
                      rail_nodeset(vdd), ".options klu", ".control", "op"]
    nets = sorted({net for path in PARKED_PATHS.values() for net in path})
    lines += [f"echo park_v {net} $&v({net})" for net in nets]
    lines += ["echo park_i vr1 $&i(vprobe_vr1)", "echo park_i vr2 $&i(vprobe_vr2)"]
    lines += [f"echo pass_gate {node} $&v(xregulators.{node})" for node in PASS_GATES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pass_gates(text):
    """Voltages of the regulators' pass gates by node, from the parked deck's log."""
    gates = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["pass_gate"]:
            if len(words) != 3 or words[1] not in PASS_GATES or words[1] in gates:
                raise ValueError(f"parked stack: {line}")
            try:
                gates[words[1]] = float(words[2])
            except ValueError:
                raise ValueError(f"parked stack: {line}") from None
            if not np.isfinite(gates[words[1]]):
                raise ValueError(f"parked stack: {line}")
    missing = [node for node in PASS_GATES if node not in gates]
    if missing:
        raise ValueError(f"parked stack: the log lacks the pass gate {', '.join(missing)}")
    return gates


def parked_resistors(text):
    """Each parked path's V/I in ohm from the parked deck's log."""
    volts, amps = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("park_v", "park_i"):
            value = float(words[2])
            if not np.isfinite(value):
                raise ValueError(f"parked stack: {line}")
            (volts if words[0] == "park_v" else amps)[words[1]] = value
    needed = {net for path in PARKED_PATHS.values() for net in path}
    if set(volts) != needed or set(amps) != {"vr1", "vr2"}:
        raise ValueError("parked stack: the log lacks a voltage or the S1 current")
    lane = {"txn": (volts["txn_p"] - volts["txn_n"]) / FAR_END_OHM,
            "txp": (volts["txp_p"] - volts["txp_n"]) / FAR_END_OHM}
    currents = {"nrz_up": lane["txn"], "nrz_dn": lane["txn"], "hsd_up": lane["txp"], "hsd_dn": lane["txp"],
                "s1": amps["vr1"]}
    if abs(amps["vr1"] + amps["vr2"]) > 0.01 * abs(amps["vr1"]):
        raise ValueError("parked stack: S1's current from VR1 does not return to VR2")
    resistors = {}
    for name, (high, low) in PARKED_PATHS.items():
        drop, current = volts[high] - volts[low], currents[name]
        if not drop > 0 or not current > 0:
            raise ValueError(f"parked stack: {name} carries {current:.3g} A across {drop:.3g} V")
        resistors[name] = drop / current
    return resistors


# CALIBRATION DECK
def clock_pattern(stop=STOP_TIME, period=CLOCK_PERIOD, slot=SLOT):
    """d_source lines of clk and addr3 to addr0: clk high for the first half of each period from 0, and the
    address counting up by one every slot from 0."""
    half = period / 2
    steps_per_slot = slot / half
    if not stop > 0 or abs(steps_per_slot - round(steps_per_slot)) > 1e-9 or round(steps_per_slot) < 1:
        raise ValueError("the address must change on a clock edge, and the pattern must have a length")
    rows = []
    for step in range(int(np.ceil(stop / half)) + 1):
        address = step // round(steps_per_slot) % 16
        bits = " ".join(f"{address >> bit & 1}s" for bit in (3, 2, 1, 0))
        rows.append(f"{step * half:.6e} {1 - step % 2}s {bits}")
    return "\n".join(rows) + "\n"


def calibration_deck(env, parked):
    vdd = env["vdd"]
    library = ROOT / "build/logic/zq_cosim.so"
    if not library.exists():
        sys.exit(f"{library} is missing, run make logic")
    feeds = "rep_nrz_dn rep_hsd_dn rep_lsd_snk rep_nrz_up rep_hsd_up rep_lsd_src"
    inputs = [f"addr{k}" for k in reversed(range(4))] + ["zq_ready", "zq_out", "rst_n", "clk"]
    analog = " ".join(f"{name}_a" if name in LIVE else name for name in OUTPUTS)
    lines = [
        f"* mobstak impedance calibration at {env['name']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'build/lib/sc_hd.spice'}",
        f".include {ROOT / 'spice/regulators.sp'}",
        "",
        "* SUPPLY, REGULATORS AND DECOUPLING",
        *rail_lines(vdd),
        "* iref has the compliance of a mirror output, so it stops at vdd while zq_bias is powered down.",
        "biref vdd zq_iref i = 10u * tanh(v(vdd, zq_iref) / 0.05)",
        "",
        "* PARKED LANES",
        "* Both lanes send their park symbols at the reset codes into their far ends' DC resistance. The stack is static",
        "* while calibration runs, so each conducting path stands as a resistor of its own V/I, from the operating",
        "* point of the extracted stack on the same rails.",
        *[f"rpark_{name} {a} {b} {parked[name]:.6g}" for name, (a, b) in PARKED_PATHS.items()],
        f"rfar_nrz txn_p txn_n {FAR_END_OHM:.4g}",
        f"rfar_pam txp_p txp_n {FAR_END_OHM:.4g}",
        "",
        "* REFERENCE RESISTOR AND PAD",
        "rzq zq 0 200",
        "czq zq 0 200f",
        "",
        "* CALIBRATION CIRCUITS",
        f"xbias zq_iref zq_en zq {feeds} zq_sense zq_low zq_high vdd vss zq_bias",
        "xreplica sel0 sel1 sel2 code0 code1 code2 code3 zq_en rep_nrz_up rep_nrz_dn rep_hsd_up rep_hsd_dn rep_lsd_src",
        "+ rep_lsd_snk zq_sense zq_low zq_high cmp_p cmp_n vdd vm vr1 vr2 vss zq_replica",
        "xcomparator cmp_p cmp_n swap strobe zq_out zq_ready vdd vss comparator",
        "cout zq_out 0 5f",
        "cready zq_ready 0 5f",
        "",
        "* LOGIC",
        "* The clock and the register address come from a digital pattern, so their edges set no analog time point.",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {vdd})",
        '.model pattern d_source(input_file="pattern.txt")',
        "apattern [clk_d addr3_d addr2_d addr1_d addr0_d] pattern",
    ]
    analog_inputs = ["zq_ready", "zq_out", "rst_n"]
    lines += [
        f".model logic_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f"ain [{' '.join(analog_inputs)}] [{' '.join(f'{name}_d' for name in analog_inputs)}] logic_in",
        f".model zq_model d_cosim simulation=\"{library}\" delay={LOGIC_DELAY:.3e}",
        "* The Verilator shim puts the first node of each list on the vector's top bit.",
        f"alogic [{' '.join(f'{name}_d' for name in inputs)}] [{' '.join(f'{name}_d' for name in reversed(OUTPUTS))}]"
        " zq_model",
        f".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:.4f} t_rise=40p t_fall=40p",
        f"aout [{' '.join(f'{name}_d' for name in OUTPUTS)}] [{analog}] logic_out",
    ]
    for name in LIVE:
        lines.append(f"xbuf_{name} {name}_a vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
    probes = " ".join(f"v({name})" for name in OUTPUTS[len(LIVE):])
    lines += [
        "",
        "* STOP AFTER DONE",
        f"rstop done done_late {STOP_DELAY_OHM:.0f}",
        "cstop done_late 0 1p",
        "",
        rail_nodeset(vdd),
        f".save {probes} v(done_late) v(strobe) v(zq_en) v(zq_out) v(vm) v(vr1) v(vr2) v(vdd) v(vss)",
        "* The strobe and the logic's outputs set the breakpoints, and a 4 ns step ceiling, half the clock period,",
        "* holds between them.",
        ".options klu",
        ".control",
        "set filetype=binary",
        "* XSPICE devices make ngspice cut trtol to 1, and 2 is the most that keeps every comparator decision of the",
        "* tt run. At 7 the latch decided wrongly at 10 mV, and device bypass moved a decision, so it stays off.",
        f"set xtrtol={TRUNCATION_TOLERANCE}",
        f"stop when v(done_late) gt {0.9 * vdd:.4f}",
        f"tran 1n {STOP_TIME:.4e} 0 {STEP_CEILING:.0e}",
        "write calibration.raw",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient_effort(text):
    """Newton iterations and time points of the one transient in a log, from its rusage lines."""
    return rusage_counts(text, {"Transient iterations": "iterations", "Transient timepoints": "timepoints"})


def read_registers(time, data, vdd):
    """Register bytes by address, each read in the middle of its first whole slot after done rose."""
    missing = [name for name in ["done"] + [f"rdata{k}" for k in range(8)] if name not in data]
    if missing:
        raise ValueError(f"no waveform of {', '.join(missing)}")
    done = data["done"] > vdd / 2
    if not done.any():
        raise ValueError("done never rose")
    start = time[np.argmax(done)]
    cycle = SLOT * 16
    registers = {}
    for address in range(16):
        first = np.ceil((start - address * SLOT) / cycle) * cycle + address * SLOT
        moment = first + SLOT / 2
        if moment > time[-1]:
            raise ValueError(f"the run stopped before address {address} was read after done")
        bits = [np.interp(moment, time, data[f"rdata{k}"]) for k in range(8)]
        if any(0.1 * vdd < value < 0.9 * vdd for value in bits):
            raise ValueError(f"register {address} is between levels at {moment:.4e} s")
        registers[address] = sum(int(value > vdd / 2) << k for k, value in enumerate(bits))
    return registers, start


def power_sequence(time, data, vdd):
    """Time from zq_en rising to the first strobe, and whether zq_en is still high at the end of the run."""
    missing = [name for name in ("zq_en", "strobe") if name not in data]
    if missing:
        raise ValueError(f"no waveform of {', '.join(missing)}")
    powered = data["zq_en"] > vdd / 2
    strobed = data["strobe"] > vdd / 2
    if not powered.any():
        raise ValueError("zq_en never rose")
    woke = np.argmax(powered)
    if strobed[:woke + 1].any():
        raise ValueError("the comparator was strobed before zq_en rose")
    if not strobed.any():
        raise ValueError("the comparator was never strobed")
    first = np.argmax(strobed)
    if not powered[woke:first + 1].all():
        raise ValueError("zq_en fell before the first strobe")
    return time[first] - time[woke], bool(powered[-1])


def decode_registers(registers):
    """Codes and status bits from the register bytes, as the register map lays them out."""
    codes = {leg: registers[address] & 15 for leg, address in CODE_ADDRESS.items()}
    status = {name: registers[STATUS_ADDRESS] >> bit & 1 for bit, name in enumerate(STATUS[:5])}
    status.update({f"end_{leg}": registers[END_ADDRESS] >> bit & 1 for bit, leg in enumerate(LEG_ORDER)})
    return codes, status


def calibration_flags(status):
    """What makes a calibration a failed one: a missing done, any other status bit and every end bit."""
    missing = [name for name in STATUS if name not in status]
    if missing:
        raise ValueError(f"no status bit {', '.join(missing)}")
    flags = [] if status["done"] else ["done missing"]
    return flags + [name for name in STATUS if name != "done" and status[name]]


# IMPEDANCE DECK
def level_pins(level):
    """The leg groups of a level that drive its lane's pins, by pin side (p or n). Load switches hold no pin."""
    _, groups = LEVELS[level]
    return {group[-1]: group for group in groups if group.rsplit("_", 1)[0] in LEGS}


def pin_groups():
    return {group for level in LEVELS for group in level_pins(level).values()}


def impedance_deck(env, codes, gates, temperatures=()):
    vdd = env["vdd"]
    lines = [f"* mobstak output impedance at the calibrated codes on the IP's rails, {env['name']}",
             f".include {env['header']}", f".include {env['netlist']}", f".include {ROOT / 'spice/regulators.sp'}",
             f".include {ROOT / 'spice/stack_metal.sp'}", f".include {ROOT / 'benches/channel.sp'}"]
    single, differential, nodesets = [], [], []
    for level, (lane, groups) in LEVELS.items():
        tag = f"_{level}"
        other = "txp" if lane == "txn" else "txn"
        lines += ["", f"* LEVEL {level.upper()}", *rail_lines(vdd, tag)]
        lines += stack_lines(tag, groups + STATIC[other], codes, [f"{pin}{tag}" for pin in PINS])
        lines.append(f"rfar_{other}{tag} {other}_p{tag} {other}_n{tag} {FAR_END_OHM:.4g}")
        lines.append(f"xpads{tag} {lane}_p{tag} {lane}_n{tag} pads")
        for side, group in sorted(level_pins(level).items()):
            pin = f"{lane}_{side}{tag}"
            leg = group.rsplit("_", 1)[0]
            _, rail, _, share = LEGS[leg]
            lines += [f"cw_{pin} {pin} vss{tag} 30f", f"v{pin} {pin} 0 dc {share * vdd:.6f} ac 0"]
            single.append((group, side, f"v{pin}", pin, f"{rail}{tag}"))
        differential.append((level, f"v{lane}_p{tag}", f"v{lane}_n{tag}"))
        for rail in ("vr1", "vr2"):
            lines.append(f"i{rail}{tag} 0 {rail}{tag} ac 0")
        nodesets.append(rail_nodeset(vdd, tag))
        gate_voltages = " ".join(f"v(xregulators{tag}.{node})={gates[node]:.6f}" for node in PASS_GATES)
        nodesets.append(f".nodeset {gate_voltages}")

    # Only the vectors that the runs read are kept, because six transmitters' every node take gigabytes.
    saved = {f"i({source})" for _, _, source, _, _ in single}
    saved |= {f"v({pin})" for _, _, _, pin, _ in single} | {f"v({rail})" for _, _, _, _, rail in single}
    saved |= {f"v({rail}_{level})" for level in LEVELS for rail in ("vr1", "vr2")}
    # From the pass gates of the calibration temperature the shifted ones take 110 to 130 iterations at tt, more
    # than the direct attempt's default of 100.
    lines += ["", *nodesets, f".save {' '.join(sorted(saved))}", ".options klu itl1=300", ".control",
              "set wr_singlescale", "set wr_vecnames", "op"]
    for group, _, source, pin, rail in single:
        lines += [f"let ohms = abs(v({pin}) - v({rail})) / abs(i({source}))", f"echo r {group} $&ohms"]

    lines += one_side_runs(single, "z")
    lines += [f"alter @{source}[acmag] = 0.5" for _, _, source, _, _ in single]
    lines += [f"alter @{source}[acphase] = 180" for _, side, source, _, _ in single if side == "n"]

    # differential sweeps, both lanes' pins held by their sources
    currents = " ".join(f"d_{level}" for level, _, _ in differential)
    for name, (sweep, start, stop) in DIFFERENTIAL_SWEEPS.items():
        lines.append(f"ac {sweep} {start:g} {stop:g}")
        lines += [f"let d_{level} = (i({negative}) - i({positive})) / 2" for level, positive, negative in differential]
        lines.append(f"wrdata {name}.txt {currents}")
    lines += [f"alter @{source}[acmag] = 0" for _, _, source, _, _ in single]

    # regulator output impedance, one ampere into each rail
    for rail in ("vr1", "vr2"):
        pam = [level for level in LEVELS if level.startswith("pam")]
        lines += [f"alter @i{rail}_{level}[acmag] = 1" for level in pam]
        lines.append("ac dec 40 1e6 1e9")
        lines.append(f"wrdata {rail}.txt " + " ".join(f"v({rail}_{level})" for level in pam))
        lines += [f"alter @i{rail}_{level}[acmag] = 0" for level in pam]

    # The same codes with the die warmer or colder. ngspice solves the operating point again for every ac, so the
    # shifted temperatures need no op of their own.
    lines += [f"alter @{source}[acphase] = 0" for _, side, source, _, _ in single if side == "n"]
    for temperature in temperatures:
        lines.append(f"option temp={temperature:g}")
        lines += one_side_runs(single, f"zt {temperature:g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def one_side_runs(single, tag):
    """1 kHz runs with one side of every tested lane driven at a time, each group's impedance echoed after tag."""
    lines = []
    for side in ("p", "n"):
        lines += [f"alter @{source}[acmag] = {int(entry_side == side)}" for _, entry_side, source, _, _ in single]
        lines.append("ac lin 1 1k 1k")
        for group, entry_side, source, _, _ in single:
            if entry_side == side:
                lines += [f"let ohms = 1 / mag(i({source}))", f"echo {tag} {group} $&ohms"]
    return lines


def read_impedances(text, kind="z"):
    """Small-signal impedances (z) or V/I at the service point (r) by leg group, from the impedance log."""
    table = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == kind:
            value = float(words[2])
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"impedance of {words[1]} is {words[2]}")
            table[words[1]] = value
    expected = pin_groups()
    if set(table) != expected:
        raise ValueError(f"impedance log lacks {', '.join(sorted(expected - set(table)))}")
    return table


def read_shifted_impedances(text, temperatures):
    """Small-signal impedances by temperature and leg group, from the lines that the deck echoes after its own
    temperature's runs."""
    tables = {temperature: {} for temperature in temperatures}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "zt":
            temperature, value = float(words[1]), float(words[3])
            if temperature not in tables:
                raise ValueError(f"impedance at {words[1]} C, which the deck was not asked for")
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"impedance of {words[2]} at {words[1]} C is {words[3]}")
            tables[temperature][words[2]] = value
    expected = pin_groups()
    for temperature, table in tables.items():
        if set(table) != expected:
            raise ValueError(f"impedance log lacks {', '.join(sorted(expected - set(table)))} at {temperature:g} C")
    return tables


def shifted_temperatures(temperature, shift=TEMPERATURE_SHIFT, low=TEMPERATURE_RANGE[0], high=TEMPERATURE_RANGE[1]):
    """Temperatures shift away from the calibration's, inside the operating range."""
    shifted = [value for value in (temperature - shift, temperature + shift) if low <= value <= high]
    if not shifted:
        raise ValueError(f"no temperature {shift:g} C from {temperature:g} C lies inside {low:g} to {high:g} C")
    return shifted


def drift_per_degree(table, temperature, shifted):
    """Largest change of a level's impedance per degree over the measured range, in percent of its own value."""
    temperatures = sorted(list(shifted) + [temperature])
    if len(temperatures) < 2:
        raise ValueError("drift needs two temperatures")
    tables = {**shifted, temperature: table}
    low, high = temperatures[0], temperatures[-1]
    return max(100 * (tables[high][group] - tables[low][group]) / table[group] / (high - low) for group in table)


def header_temperature(text):
    """The temperature that the corner's header sets with .temp."""
    values = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".temp")]
    if len(values) != 1:
        raise ValueError(f"the corner's header sets .temp {len(values)} times")
    return float(values[0])


def worst_error_pct(table):
    """Largest error from 50 ohm over the levels and pins, in percent, with its sign."""
    if not table:
        raise ValueError("no impedance to judge")
    lacking, unknown = sorted(pin_groups() - set(table)), sorted(set(table) - pin_groups())
    if lacking:
        raise ValueError(f"no impedance of {', '.join(lacking)}")
    if unknown:
        raise ValueError(f"impedance of an unknown group {', '.join(unknown)}")
    errors = [100 * (ohms / TARGET_OHM - 1) for ohms in table.values()]
    if not all(np.isfinite(errors)) or min(table.values()) <= 0:
        raise ValueError("an impedance is not finite and positive")
    return max(errors, key=abs)


def impedance_figures(table, large_signal, shifted, own=None):
    """Row figures of the calibrated levels from impedance tables by leg group: the worst error from 50 ohm as a
    magnitude and with its sign, at the calibration temperature and at the shifted ones, and the worst V/I error.
    With own, the calibration temperature, the steepest drift per degree is added."""
    if not shifted:
        raise ValueError("no impedance at a shifted temperature")
    worst = worst_error_pct(table)
    figures = {"impedance_error_pct": abs(worst), "impedance_error_signed_pct": worst,
               "vi_error_signed_pct": worst_error_pct(large_signal)}

    shifted_worst = {temperature: worst_error_pct(values) for temperature, values in shifted.items()}
    worst_shifted = max(shifted_worst.values(), key=abs)
    figures.update({"impedance_shifted_error_pct": abs(worst_shifted),
                    "impedance_shifted_error_signed_pct": worst_shifted})
    for temperature, value in shifted_worst.items():
        figures[f"impedance_error_at_{temperature:g}c_signed_pct".replace("-", "minus_")] = value
    if own is not None:
        figures["impedance_drift_pct_per_c"] = drift_per_degree(table, own, shifted)
    return figures


# RETURN LOSS
def read_sweep(text, names):
    """Frequencies and one complex vector per name from a wrdata table with a single scale column."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise ValueError("the sweep table is empty")
    header, rows = rows[0], rows[1:]
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise ValueError(f"the sweep table's columns are {' '.join(header)}, expected {' '.join(expected)}")
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"the sweep table holds a value that is not a number: {error}") from None
    if values.ndim != 2 or values.shape[1] != 2 * len(names) + 1 or len(values) < 2:
        raise ValueError("the sweep table has rows of the wrong length or too few rows")
    if not np.isfinite(values).all() or np.any(np.diff(values[:, 0]) <= 0):
        raise ValueError("the sweep table holds a value that is not finite or a frequency out of order")
    vectors = {name: values[:, 1 + 2 * k] + 1j * values[:, 2 + 2 * k] for k, name in enumerate(names)}
    return values[:, 0], vectors


def return_loss_db(impedance, reference=REFERENCE_OHM):
    """Return loss of an impedance against the reference, in dB (positive, larger is better)."""
    impedance = np.asarray(impedance, dtype=complex)
    if not np.isfinite(impedance).all():
        raise ValueError("an impedance is not finite")
    reflection = np.abs((impedance - reference) / (impedance + reference))
    return -20 * np.log10(np.maximum(reflection, 1e-12))


def sweep_span(frequency, start, stop):
    """Refuses a sweep whose first or last point is not at start or stop."""
    if len(frequency) < 2 or not (np.isclose(frequency[0], start, rtol=1e-6)
                                  and np.isclose(frequency[-1], stop, rtol=1e-6)):
        raise ValueError(f"the sweep runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, "
                         f"not from {start:.6g} to {stop:.6g} Hz")


def merged_sweeps(tables, names, sweeps=DIFFERENTIAL_SWEEPS):
    """Points of every sweep table, by table name, in one frequency order, each checked against its span."""
    frequencies, vectors = [], {name: [] for name in names}
    for table, (_, start, stop) in sweeps.items():
        frequency, values = read_sweep(tables[table], names)
        sweep_span(frequency, start, stop)
        frequencies.append(frequency)
        for name in names:
            vectors[name].append(values[name])
    frequency = np.concatenate(frequencies)
    order = np.argsort(frequency, kind="stable")
    return frequency[order], {name: np.concatenate(parts)[order] for name, parts in vectors.items()}


def band_return_loss(frequency, current, bands=RETURN_LOSS_BANDS):
    """Worst return loss and its frequency in each band, both edges included, from differential currents of 1 V."""
    frequency = np.asarray(frequency, dtype=float)
    current = np.asarray(current, dtype=complex)
    if frequency.shape != current.shape or not np.isfinite(frequency).all():
        raise ValueError("the frequencies and currents do not match or a frequency is not finite")
    if not np.isfinite(current).all() or np.any(current == 0):
        raise ValueError("a differential current is zero or not finite")
    loss = return_loss_db(1 / current)
    figures = {}
    for name, (low, high) in bands.items():
        for edge in (low, high):
            if not np.isclose(frequency, edge, rtol=1e-6).any():
                raise ValueError(f"the sweeps hold no point at {edge:.6g} Hz, an edge of the {name} band")
        inside = np.flatnonzero((frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6)))
        worst = inside[np.argmin(loss[inside])]
        figures[name] = (float(loss[worst]), float(frequency[worst]))
    return figures


def read_return_loss(tables, levels=LEVELS):
    """Each level's worst return loss and its frequency per band, from the differential sweep tables."""
    names = [f"d_{level}" for level in levels]
    frequency, currents = merged_sweeps(tables, names)
    return {level: band_return_loss(frequency, currents[f"d_{level}"]) for level in levels}


def worst_of_levels(return_loss):
    """The level with the lowest return loss in each band, with that loss and its frequency."""
    if not return_loss:
        raise ValueError("no level to judge")
    bands = next(iter(return_loss.values())).keys()
    return {band: min(((values[band][0], values[band][1], level) for level, values in return_loss.items()))
            for band in bands}


def peak_impedance(frequency, voltages):
    """Largest magnitude over the vectors, in ohm for one ampere in, and its frequency."""
    if not voltages:
        raise ValueError("no rail to judge")
    peaks = [(float(np.abs(values).max()), float(frequency[np.argmax(np.abs(values))])) for values in voltages]
    return max(peaks)


# BENCH
def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    cpu = run_ngspice(deck)
    return deck.with_suffix(".log").read_text(), cpu


def zq(sweep=False):
    env = corner()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    log, cpu_parked = run(folder, "parked", parked_deck(env))
    try:
        parked = parked_resistors(log)
        gates = pass_gates(log)
    except ValueError as error:
        sys.exit(f"bench zq: {error}, see {folder / 'parked.log'}")
    (folder / "pattern.txt").write_text(clock_pattern())
    log, cpu_calibration = run(folder, "calibration", calibration_deck(env, parked))
    try:
        effort = transient_effort(log)
        raw = rawfile.read(folder / "calibration.raw")
        data = {name[2:-1]: values for name, values in raw.items() if name.startswith("v(")}
        registers, finish = read_registers(raw["time"], data, env["vdd"])
        wake, powered_at_end = power_sequence(raw["time"], data, env["vdd"])
    except (ValueError, KeyError) as error:
        sys.exit(f"bench zq: {error}, see {folder / 'calibration.log'}")
    codes, status = decode_registers(registers)
    flags = calibration_flags(status)
    if flags:
        print(f"bench zq: calibration failed ({', '.join(flags)}), codes {codes}", file=sys.stderr)

    try:
        own = header_temperature(Path(env["header"]).read_text())
        temperatures = shifted_temperatures(own)
    except (ValueError, OSError) as error:
        sys.exit(f"bench zq: {error}")
    if sweep:
        temperatures = [temperature for temperature in SWEEP if temperature != own]
    log, cpu_impedance = run(folder, "impedance", impedance_deck(env, codes, gates, temperatures))
    try:
        table = read_impedances(log)
        large_signal = read_impedances(log, "r")
        shifted = read_shifted_impedances(log, temperatures)
        return_loss = read_return_loss({table: (folder / f"{table}.txt").read_text() for table in DIFFERENTIAL_SWEEPS})
        rail_peaks = {}
        for rail in ("vr1", "vr2"):
            names = [f"v({rail}_{level})" for level in LEVELS if level.startswith("pam")]
            frequency, voltages = read_sweep((folder / f"{rail}.txt").read_text(), names)
            rail_peaks[rail] = peak_impedance(frequency, list(voltages.values()))
    except (ValueError, OSError) as error:
        sys.exit(f"bench zq: {error}, see {folder / 'impedance.log'}")

    try:
        figures = impedance_figures(table, large_signal, shifted, own if sweep else None)
    except ValueError as error:
        sys.exit(f"bench zq: {error}, see {folder / 'impedance.log'}")
    figures.update({f"code_{leg}": codes[leg] for leg in LEG_ORDER})
    figures["calibration_flags"] = len(flags)
    figures.update(status)
    figures["calibration_us"] = 1e6 * (finish - RESET_RELEASE)
    figures["wake_us"] = 1e6 * wake
    figures["powered_after_done"] = int(powered_at_end)
    figures.update({f"z_{group}_ohm": ohms for group, ohms in sorted(table.items())})
    figures.update({f"vi_{group}_ohm": ohms for group, ohms in sorted(large_signal.items())})
    for level, values in return_loss.items():
        for band, (loss, frequency) in values.items():
            figures[f"return_loss_{level}_{band}_db"] = loss
            figures[f"return_loss_{level}_{band}_mhz"] = frequency / 1e6
    figures.update({f"return_loss_{band}_db": loss for band, (loss, _, _) in worst_of_levels(return_loss).items()})
    for rail, (ohms, frequency) in rail_peaks.items():
        figures[f"{rail}_peak_ohm"] = ohms
        figures[f"{rail}_peak_mhz"] = frequency / 1e6
    figures.update({f"parked_{name}_ohm": ohms for name, ohms in parked.items()})
    figures["zq_calibration_iterations"] = effort["iterations"]
    figures["zq_calibration_timepoints"] = effort["timepoints"]
    figures["cpu_s"] = cpu_parked + cpu_calibration + cpu_impedance
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["sweep"]):
        sys.exit("usage: python3 -m mobstak.zqbench [sweep]")
    zq(sweep=sys.argv[1:] == ["sweep"])
