import re
import sys
from pathlib import Path

import numpy as np

from mobstak.sim import ROOT

VDD = 1.8
SYMBOL_RATE = 2e9
AGGREGATE_RATE = 3 * SYMBOL_RATE
LEG_OHM = 50.0
CHANNEL_SERIES = 4.82  # DC resistance of package and trace, both lines
TERMINATION = 100.0
LOAD_CURRENT = 1.5e-3  # S1, a copy of the LSD path at 50 ohm legs

# SWITCHED CAPACITANCE
# Thin-oxide gate capacitance and a per-width allowance for overlap and junctions, both from the 1.8 V devices'
# oxide thickness of 4.1 nm. Wire loads are left out, so switching power reads low.
GATE_CAP = 8.4e-15  # F per um^2
EDGE_CAP = 1.0e-15  # F per um of width
DATA_ACTIVITY = 0.5  # full cycles per clock cycle of a random data line

# Blocks as they sit in the SPICE levels: cell, count, the clock of the cell, and full cycles per clock cycle.
BLOCKS = [
    ("serialisers", "latch_mux", 12, 250e6, 1.0),  # 8:4 stages, NRZ 4 and PAM4 8
    ("serialisers", "latch_mux", 14, 500e6, 1.0),  # 4:2 stages, NRZ 2 and PAM4 12
    ("serialisers", "onehot", 4, 250e6, DATA_ACTIVITY),
    ("serialisers", "mux_final", 8, 1e9, 1.0),
    ("pre-drivers", "predrv_p", 2, 1e9, DATA_ACTIVITY),  # NRZ pull-ups
    ("pre-drivers", "predrv_n", 13, 1e9, DATA_ACTIVITY),  # NRZ pull-downs, PAM4 legs, S1 and S2
    ("pre-drivers", "stack", 1, 1e9, DATA_ACTIVITY),  # leg gates only, see stack_gate_capacitance
    ("clocks", "ck_rx", 1, 1e9, 1.0),
    ("clocks", "ckbuf", 1, 1e9, 1.0),
    ("clocks", "ckbuf", 1, 500e6, 1.0),
    ("clocks", "ckbuf", 1, 250e6, 1.0),
    ("clocks", "div2", 1, 1e9, 1.0),
    ("clocks", "div2", 1, 500e6, 1.0),
    ("clocks", "div2", 1, 250e6, 1.0),
]

# Static currents of the references: the ladder's own 61 uA and the 10 uA reference with its three mirrored
# outputs. The regulators' amplifiers are taken at ten times their mirrored bias.
LADDER_CURRENT = 61e-6
BIAS_CURRENT = 4 * 10e-6
AMPLIFIER_CURRENT = 3 * 10 * 10e-6

DEVICE = re.compile(r"^x\S+\s.*sky130_fd_pr__[np]fet_01v8\s", re.IGNORECASE)


def _parameter(line, name):
    match = re.search(rf"\b{name}=([0-9.eE+-]+)(?:\s|$)", line)
    if not match:
        raise ValueError(f"device without a numeric {name}: {line.strip()[:80]}")
    return float(match.group(1))


def cell_capacitance(netlist, gates_only=False):
    """Switched capacitance of every MOS device in a netlist, in F."""
    gate_area = 0.0
    width = 0.0
    devices = 0
    for line in re.sub(r"\n\+", " ", netlist).splitlines():
        if DEVICE.match(line):
            multiplier = _parameter(line, "m") if re.search(r"\bm=", line) else 1.0
            device_width = _parameter(line, "W") * multiplier
            gate_area += device_width * _parameter(line, "L")
            width += device_width
            devices += 1
    if devices == 0:
        raise ValueError("the netlist holds no nfet_01v8 or pfet_01v8")
    return GATE_CAP * gate_area + (0.0 if gates_only else EDGE_CAP * width)


def switching_power(capacitance, frequency, activity, vdd=VDD):
    if capacitance < 0 or frequency < 0 or not 0 <= activity <= 1:
        raise ValueError("capacitance and frequency must not be negative, activity from 0 to 1")
    return activity * capacitance * vdd**2 * frequency


def dc_swing(span, up_ohm, down_ohm, channel=CHANNEL_SERIES, termination=TERMINATION):
    """Peak-to-peak differential DC swing at the termination of a level pair driven across span volts."""
    if min(up_ohm, down_ohm, channel) < 0 or not termination > 0:
        raise ValueError("resistances must not be negative and the termination positive")
    return 2 * span * termination / (up_ohm + down_ohm + channel + termination)


def stack_power(vdd=VDD, leg=LEG_OHM, load_current=LOAD_CURRENT):
    """The NRZ current from VDD to VM and I_ADD sourced by vreg_mid, drawn from VDD."""
    nrz_current = (vdd / 2) / (2 * leg + CHANNEL_SERIES + TERMINATION)
    return vdd * (nrz_current + load_current), nrz_current


def budget(netlists):
    """Power by group in W and the DC swings in V, from a dict of cell name to netlist text."""
    groups = {}
    for group, cell, count, frequency, activity in BLOCKS:
        if cell not in netlists:
            raise ValueError(f"no netlist of {cell}")
        capacitance = cell_capacitance(netlists[cell], gates_only=cell == "stack")
        groups[group] = groups.get(group, 0.0) + count * switching_power(capacitance, frequency, activity)
    groups["stack"], nrz_current = stack_power()
    groups["regulators"] = VDD * (LADDER_CURRENT + BIAS_CURRENT + AMPLIFIER_CURRENT)
    swings = {
        "nrz": dc_swing(VDD / 2, LEG_OHM, LEG_OHM),
        "pam4_outer": dc_swing(VDD / 2, LEG_OHM, LEG_OHM),
        "pam4_inner": dc_swing(VDD / 6, LEG_OHM, LEG_OHM),
    }
    return groups, swings, nrz_current


def main():
    folder = ROOT / "build" / "sch"
    cells = {cell for _, cell, _, _, _ in BLOCKS}
    missing = [cell for cell in sorted(cells) if not (folder / f"{cell}.spice").is_file()]
    if missing:
        sys.exit(f"no netlist of {', '.join(missing)} in {folder}; run make sch first")
    netlists = {cell: Path(folder / f"{cell}.spice").read_text() for cell in cells}
    groups, swings, nrz_current = budget(netlists)

    total = sum(groups.values())
    for group, power in groups.items():
        print(f"{group.replace('-', '_')}_mw = {1e3 * power:.3g}")
    print(f"total_mw = {1e3 * total:.3g}")
    print(f"energy_pj_per_bit = {1e12 * total / AGGREGATE_RATE:.3g}")
    print(f"stack_current_ma = {1e3 * nrz_current:.3g}")
    for name, swing in swings.items():
        print(f"{name}_swing_mvppd = {1e3 * swing:.4g}")
    print(f"pam4_level_ratio = {np.round(swings['pam4_inner'] / swings['pam4_outer'], 4):g}")


if __name__ == "__main__":
    main()
