import sys

import numpy as np

from mobstak import rawfile
from mobstak.legs import LEGS, PMOS_GROUPS, STACK_GROUPS
from mobstak.sim import ROOT, SPICEINIT, corner, run_ngspice

LEG_ORDER = ["nrz_up", "nrz_dn", "hsd_up", "hsd_dn", "lsd_src", "lsd_snk"]  # zq_sel order
STATUS = ["done", "busy", "ref_low", "ref_high", "timeout"] + [f"end_{leg}" for leg in LEG_ORDER]
TARGET_OHM = 50.0
CLOCK_PERIOD = 8e-9
RESET_RELEASE = 200e-9
STOP_TIME = 40e-6  # past the sequencer's overall time-out of 4096 cycles
LOGIC_DELAY = 1e-9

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

# LEVELS OF THE IMPEDANCE DECK
# Each stack instance holds one level per lane, and every pin of it sits at its service voltage.
INSTANCES = [
    {"txn_p": "nrz_up_p", "txn_n": "nrz_dn_n", "txp_p": "hsd_up_p", "txp_n": "hsd_dn_n"},
    {"txn_p": "nrz_dn_p", "txn_n": "nrz_up_n", "txp_p": "lsd_src_p", "txp_n": "lsd_snk_n"},
    {"txp_p": "lsd_snk_p", "txp_n": "lsd_src_n"},
    {"txp_p": "hsd_dn_p", "txp_n": "hsd_up_n"},
]
PINS = ["txn_p", "txn_n", "txp_p", "txp_n"]


# CALIBRATION DECK
def calibration_deck(env):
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
        "",
        "* SUPPLY AND RAILS",
        "* VM, VR1 and VR2 come from sources at their targets. The taps sit across the same rails as the replicas,",
        "* so a rail error moves trip and tap alike, and the regulators' own errors have their own rows.",
        f"vdd vdd 0 {vdd}",
        f"vvm vm 0 {vdd / 2:.6f}",
        f"vvr1 vr1 0 {vdd / 3:.6f}",
        f"vvr2 vr2 0 {vdd / 6:.6f}",
        "* iref has the compliance of a mirror output, so it stops at vdd while zq_bias is powered down.",
        "biref vdd iref i = 10u * tanh(v(vdd, iref) / 0.05)",
        "",
        "* REFERENCE RESISTOR AND PAD",
        "rzq zq 0 200",
        "czq zq 0 200f",
        "",
        "* CALIBRATION CIRCUITS",
        f"xbias iref zq_en zq {feeds} zq_sense zq_low zq_high vdd 0 zq_bias",
        "xreplica sel0 sel1 sel2 code0 code1 code2 code3 zq_en rep_nrz_up rep_nrz_dn rep_hsd_up rep_hsd_dn rep_lsd_src",
        "+ rep_lsd_snk zq_sense zq_low zq_high cmp_p cmp_n vdd vm vr1 vr2 0 zq_replica",
        "xcomparator cmp_p cmp_n swap strobe zq_out zq_ready vdd 0 comparator",
        "cout zq_out 0 5f",
        "cready zq_ready 0 5f",
        "",
        "* LOGIC",
        f"vclk clk 0 pulse(0 {vdd} 0 100p 100p {CLOCK_PERIOD / 2 - 100e-12:.4e} {CLOCK_PERIOD:.4e})",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {vdd})",
    ]
    for bit in range(4):
        half = SLOT * 2 ** bit
        lines.append(f"vaddr{bit} addr{bit} 0 pulse(0 {vdd} {half:.4e} 50p 50p {half - 50e-12:.4e} {2 * half:.4e})")
    lines += [
        f".model logic_in adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p",
        f"ain [{' '.join(inputs)}] [{' '.join(f'{name}_d' for name in inputs)}] logic_in",
        f".model zq_model d_cosim simulation=\"{library}\" delay={LOGIC_DELAY:.3e}",
        "* The Verilator shim puts the first node of each list on the vector's top bit.",
        f"alogic [{' '.join(f'{name}_d' for name in inputs)}] [{' '.join(f'{name}_d' for name in reversed(OUTPUTS))}]"
        " zq_model",
        f".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:.4f} t_rise=40p t_fall=40p",
        f"aout [{' '.join(f'{name}_d' for name in OUTPUTS)}] [{analog}] logic_out",
    ]
    for name in LIVE:
        lines.append(f"xbuf_{name} {name}_a 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    probes = " ".join(f"v({name})" for name in OUTPUTS[len(LIVE):])
    lines += [
        "",
        "* STOP AFTER DONE",
        f"rstop done done_late {STOP_DELAY_OHM:.0f}",
        "cstop done_late 0 1p",
        "",
        f".save {probes} v(done_late) v(strobe) v(zq_en) v(zq_out)",
        "* KLU and a 2 ns step ceiling halve the run. The strobe and clock edges still set the breakpoints.",
        ".options klu",
        ".control",
        "set filetype=binary",
        f"stop when v(done_late) gt {0.9 * vdd:.4f}",
        f"tran 1n {STOP_TIME:.4e} 0 2n",
        "write calibration.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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


# IMPEDANCE DECK
def gate_nets(codes, active):
    nets = []
    for group in STACK_GROUPS:
        leg = group.rsplit("_", 1)[0]  # load switches are never active here
        on_level, off_level = ("vss", "vdd") if leg in PMOS_GROUPS else ("vdd", "vss")
        for bit in range(5):
            on = group in active and (bit == 0 or codes[leg] >> (bit - 1) & 1)
            nets.append(on_level if on else off_level)
    return nets


def impedance_deck(env, codes):
    vdd = env["vdd"]
    lines = [f"* mobstak output impedance at the calibrated codes, {env['name']}", f".include {env['header']}",
             f".include {env['netlist']}", "", "* RAILS",
             f"vdd vdd 0 {vdd}", f"vvm vm 0 {vdd / 2:.6f}", f"vvr1 vr1 0 {vdd / 3:.6f}", f"vvr2 vr2 0 {vdd / 6:.6f}",
             "vvss vss 0 0", "", "* ONE LEVEL PER LANE IN EACH INSTANCE"]
    probes = []
    for index, pins in enumerate(INSTANCES):
        for pin in PINS:
            group = pins.get(pin)
            if group is None:
                lines.append(f"v{pin}_{index} {pin}_{index} 0 {vdd / 2:.6f}")
                continue
            _, _, rail_share, share = LEGS[group.rsplit("_", 1)[0]]
            lines.append(f"v{pin}_{index} {pin}_{index} 0 dc {share * vdd:.6f} ac 1")
            probes.append((group, f"v{pin}_{index}", abs(share - rail_share) * vdd))
        lines.append(f"x{index} vdd vm vr1 vr2 vss " + " ".join(f"{pin}_{index}" for pin in PINS))
        lines.append("+ " + " ".join(gate_nets(codes, set(pins.values()))) + " stack")
    lines += ["", ".control", "op"]
    for group, source, drop in probes:
        lines += [f"let ohms = {drop:.6f} / abs(i({source}))", f"echo r {group} $&ohms"]
    lines.append("ac lin 1 1k 1k")
    for group, source, _ in probes:
        lines += [f"let ohms = 1 / mag(i({source}))", f"echo z {group} $&ohms"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_impedances(text, kind="z"):
    """Small-signal impedances (z) or V/I at the service point (r) by leg group, from the impedance log."""
    table = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == kind:
            table[words[1]] = float(words[2])
    expected = {group for pins in INSTANCES for group in pins.values()}
    if set(table) != expected:
        raise ValueError(f"impedance log lacks {', '.join(sorted(expected - set(table)))}")
    return table


def worst_error_pct(table):
    """Largest error from 50 ohm over the levels and pins, in percent, with its sign."""
    if not table:
        raise ValueError("no impedance to judge")
    errors = [100 * (ohms / TARGET_OHM - 1) for ohms in table.values()]
    return max(errors, key=abs)


# BENCH
def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    cpu = run_ngspice(deck)
    return deck.with_suffix(".log").read_text(), cpu


def zq():
    env = corner()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    _, cpu_calibration = run(folder, "calibration", calibration_deck(env))
    try:
        raw = rawfile.read(folder / "calibration.raw")
        data = {name[2:-1]: values for name, values in raw.items() if name.startswith("v(")}
        registers, finish = read_registers(raw["time"], data, env["vdd"])
        wake, powered_at_end = power_sequence(raw["time"], data, env["vdd"])
    except (ValueError, KeyError) as error:
        sys.exit(f"bench zq: {error}, see {folder / 'calibration.log'}")
    codes, status = decode_registers(registers)

    log, cpu_impedance = run(folder, "impedance", impedance_deck(env, codes))
    try:
        table = read_impedances(log)
        large_signal = read_impedances(log, "r")
    except ValueError as error:
        sys.exit(f"bench zq: {error}, see {folder / 'impedance.log'}")

    worst = worst_error_pct(table)
    figures = {"impedance_error_pct": abs(worst), "impedance_error_signed_pct": worst,
               "vi_error_signed_pct": worst_error_pct(large_signal)}
    figures.update({f"code_{leg}": codes[leg] for leg in LEG_ORDER})
    figures.update(status)
    figures["calibration_us"] = 1e6 * (finish - RESET_RELEASE)
    figures["wake_us"] = 1e6 * wake
    figures["powered_after_done"] = int(powered_at_end)
    figures.update({f"z_{group}_ohm": ohms for group, ohms in sorted(table.items())})
    figures.update({f"vi_{group}_ohm": ohms for group, ohms in sorted(large_signal.items())})
    figures["cpu_s"] = cpu_calibration + cpu_impedance
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    zq()
