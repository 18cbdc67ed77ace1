import math
import sys

from mobstak.sim import ROOT, SPICEINIT, run_ngspice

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
PMOS_GROUPS = ("nrz_up",)
LEG_GROUPS = ["nrz_up_p", "nrz_dn_p", "nrz_up_n", "nrz_dn_n", "hsd_up_p", "hsd_dn_p", "lsd_src_p", "lsd_snk_p",
              "hsd_up_n", "hsd_dn_n", "lsd_src_n", "lsd_snk_n"]
LOAD_GROUPS = ["s1_src", "s1_snk", "s2"]
STACK_GROUPS = LEG_GROUPS + LOAD_GROUPS
LEG_SETS = [("nrz_up", "nrz_dn", "hsd_up", "hsd_dn"), ("lsd_src", "lsd_snk")]
PINS = ("txn_p", "txn_n", "txp_p", "txp_n")
CHECKED_CODES = (0, 8, 15)
STEP_V = 2e-3  # pin offset either side of the service point for dV/dI


def gate_nets(on_groups, codes):
    """Gate nets of the stack, in port order, with on_groups conducting at the given codes."""
    nets = []
    for group in STACK_GROUPS:
        leg = group if group in LOAD_GROUPS else group.rsplit("_", 1)[0]
        kind = "p" if leg in PMOS_GROUPS else "n"
        code = codes.get(group, codes.get(leg, 0))
        for bit in range(5):
            on = group in on_groups and (bit == 0 or code >> (bit - 1) & 1)
            nets.append(f"{'on' if on else 'off'}_{kind}")
    return nets


def stack_instance(tag, rails, pins, gates):
    return [f"x{tag} " + " ".join(rails) + " " + " ".join(pins), "+ " + " ".join(gates) + " stack_metal"]


def deck_head(env, title):
    vdd = env["vdd"]
    return [f"* {title} at {env['name']}", f".include {env['header']}", f".include {env['netlist']}",
            f".include {ROOT / 'spice/stack_metal.sp'}",
            f"vgon_n on_n 0 {vdd}", "vgoff_n off_n 0 0", "vgon_p on_p 0 0", f"vgoff_p off_p 0 {vdd}"]


def run_deck(env, name, lines):
    folder = env["folder"] / "legs"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck)
    return deck.with_suffix(".log")


def bit_expression(k):
    return f"(floor(code/{2 ** k})-2*floor(code/{2 ** (k + 1)}))"


def leg_deck(env):
    """Both leg sets at once, with the code and the pin offset as parameters that the control loop steps."""
    vdd = env["vdd"]
    lines = deck_head(env, "leg resistance") + [
        f"vdd vdd 0 {vdd}", f"vvm vm 0 {vdd / 2}", f"vvr1 vr1 0 {vdd / 3}", f"vvr2 vr2 0 {vdd / 6}", "vvss vss 0 0",
        ".param code=0 offset=0"]
    probes = []
    for index, group_legs in enumerate(LEG_SETS):
        tag = f"s{index}"
        shares = {LEGS[leg][0]: LEGS[leg][3] for leg in group_legs}
        for pin in PINS:
            lines.append(f"v{pin}_{tag} {pin}_{tag} 0 {{{shares.get(pin, 0.5) * vdd:.6f}+offset}}")
        gates = []
        for group in STACK_GROUPS:
            leg = group if group in LOAD_GROUPS else group.rsplit("_", 1)[0]
            kind = "p" if leg in PMOS_GROUPS else "n"
            active = leg in group_legs and LEGS[leg][0].endswith(group[-1])
            for k in range(5):
                if not active:
                    gates.append(f"off_{kind}")
                    continue
                net = f"{group}_g{k}_{tag}"
                on = "1" if k == 0 else bit_expression(k - 1)
                level = f"{vdd}*{on}" if kind == "n" else f"{vdd}*(1-{on})"
                lines.append(f"v{net} {net} 0 {{{level}}}")
                gates.append(net)
        lines += stack_instance(tag, ["vdd", "vm", "vr1", "vr2", "vss"], [f"{pin}_{tag}" for pin in PINS], gates)
        probes += [(leg, f"v{LEGS[leg][0]}_{tag}") for leg in group_legs]
    return lines, probes


def control_loop(probes, offsets, word):
    lines = [".control"]
    for code in range(16):
        for step, offset in enumerate(offsets):
            lines += [f"alterparam code={code}", f"alterparam offset={offset}", "reset", "op"]
            lines += [f"echo {word} {leg} {code}{'' if word == 'leg' else f' {step}'} $&i({source})"
                      for leg, source in probes]
    return lines + [".endc", ".end"]


def leg_resistance(env):
    lines, probes = leg_deck(env)
    log = run_deck(env, "legs", lines + control_loop(probes, [0.0], "leg"))
    table = {}
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "leg":
            leg, code, current = words[1], int(words[2]), abs(float(words[3]))
            _, _, rail, share = LEGS[leg]
            table[leg, code] = abs(rail - share) * env["vdd"] / current
    if len(table) != 16 * len(LEGS):
        sys.exit(f"leg resistance: {len(table)} of {16 * len(LEGS)} values read, see {log}")
    return table


# SMALL SIGNAL AGAINST V/I
def leg_points(env, text):
    """V/I at the service point and dV/dI from the two offset points, for every leg and code."""
    currents = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "point":
            value = float(words[4])
            if not math.isfinite(value):
                raise ValueError(f"leg point: {line}")
            currents[words[1], int(words[2]), int(words[3])] = value
    table = {}
    for leg, (_, _, rail, share) in LEGS.items():
        for code in range(16):
            try:
                centre, high, low = (currents[leg, code, step] for step in range(3))
            except KeyError:
                raise ValueError(f"leg point: {leg} at code {code} is missing") from None
            # the pin source carries the leg current with its sign, so the leg's own current is its negative
            volts = (share - rail) * env["vdd"]
            vi = volts / -centre
            small = 2 * STEP_V / (low - high)
            if not (vi > 0 and small > 0):
                raise ValueError(f"leg point: {leg} at code {code} gives V/I {vi:.4g} and dV/dI {small:.4g} ohm")
            table[leg, code] = (vi, small)
    return table


def leg_table(env):
    lines, probes = leg_deck(env)
    log = run_deck(env, "leg_points", lines + control_loop(probes, [0.0, STEP_V, -STEP_V], "point"))
    try:
        return leg_points(env, log.read_text())
    except ValueError as error:
        sys.exit(f"{error}, see {log}")


def linearity_error_pct(table, codes=CHECKED_CODES):
    """Worst |dV/dI over V/I - 1| in percent, with the leg and code where it occurs."""
    worst = None
    for leg in LEGS:
        for code in codes:
            vi, small = table[leg, code]
            error = 100 * abs(small / vi - 1)
            if worst is None or error > worst[0]:
                worst = (error, leg, code)
    return worst


# PAM4 SYMBOL CURRENTS
# One stack per symbol with its own rails, the NRZ lane sending 1, both lanes into the far end's 100 ohm and the
# channel's DC resistance.
SYMBOLS = {"+3": "hsd_up_p hsd_dn_n s1_src s1_snk", "+1": "lsd_src_p lsd_snk_n s2",
           "-1": "lsd_src_n lsd_snk_p s2", "-3": "hsd_up_n hsd_dn_p s1_src s1_snk"}
CODE_KEYS = {"nrz_up": "zu", "nrz_dn": "zd", "hsd_up": "hu", "hsd_dn": "hd", "lsd_src": "ls", "lsd_snk": "lk",
             "s1_src": "ls", "s1_snk": "lk", "s2": "hd"}
CHANNEL_DC_OHM = 4.82  # package and trace copper, both lines


def symbol_deck(env, codes):
    vdd = env["vdd"]
    group_codes = {group: codes[key] for group, key in CODE_KEYS.items()}
    lines = deck_head(env, "PAM4 symbol currents") + ["vvss vss 0 0"]
    probes = []
    for index, (symbol, groups) in enumerate(SYMBOLS.items()):
        tag = f"y{index}"
        rails = {"vdd": vdd, "vm": vdd / 2, "vr1": vdd / 3, "vr2": vdd / 6}
        for rail, volts in rails.items():
            lines.append(f"v{rail}_{tag} {rail}_{tag} 0 {volts}")
        lines += [f"rtn_{tag} txn_p_{tag} txn_n_{tag} {100 + CHANNEL_DC_OHM}",
                  f"rtp_{tag} txp_p_{tag} txp_n_{tag} {100 + CHANNEL_DC_OHM}"]
        on_groups = ["nrz_up_p", "nrz_dn_n"] + groups.split()
        lines += stack_instance(tag, [f"{rail}_{tag}" for rail in rails] + ["vss"], [f"{pin}_{tag}" for pin in PINS],
                                gate_nets(on_groups, group_codes))
        probes.append((symbol, tag))
    lines += [".control", "op"]
    for symbol, tag in probes:
        lines.append(f"echo symbol {symbol} $&i(vvdd_{tag}) $&i(vvm_{tag}) $&i(vvr1_{tag}) $&i(vvr2_{tag}) "
                     f"$&v(txp_p_{tag}) $&v(txp_n_{tag})")
    return lines + [".endc", ".end"]


def read_symbols(text):
    """Currents in mA and the PAM4 level in mV of each symbol from the deck's echo lines."""
    result = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 8 and words[0] == "symbol" and words[1] in SYMBOLS:
            vdd, vm, vr1, vr2, pin_p, pin_n = (float(word) for word in words[2:])
            if not all(math.isfinite(value) for value in (vdd, vm, vr1, vr2, pin_p, pin_n)):
                raise ValueError(f"symbol currents: {line}")
            # the source regulator is fed from VM, so its output counts against VM
            result[words[1]] = {"vdd_ma": -1e3 * vdd, "vm_ma": -1e3 * (vm + vr1), "vr1_ma": -1e3 * vr1,
                                "vr2_ma": 1e3 * vr2, "level_mv": 1e3 * (pin_p - pin_n)}
    if set(result) != set(SYMBOLS):
        raise ValueError(f"symbol currents: {len(result)} of {len(SYMBOLS)} symbols read")
    return result


def symbol_currents(env, codes):
    """DC currents of the stack for each PAM4 symbol at the given codes (zu, zd, hu, hd, ls and lk).

    vm_ma is what vreg_mid sources: the PAM4 lane's draw from VM and VR1 less the NRZ current into VM.
    """
    log = run_deck(env, "symbols", symbol_deck(env, codes))
    try:
        return read_symbols(log.read_text())
    except ValueError as error:
        sys.exit(f"{error}, see {log}")


def current_step_ma(currents, rail="vm"):
    """Largest difference of a rail's current between any two PAM4 symbols."""
    values = [currents[symbol][f"{rail}_ma"] for symbol in SYMBOLS]
    return max(values) - min(values)


def codes_for_50_ohm(table):
    """Code of each leg type whose V/I is nearest 50 ohm, keyed as the lane's codes."""
    codes = {}
    for leg, key in CODE_KEYS.items():
        if leg in LEGS:
            codes[key] = min(range(16), key=lambda code: abs(table[leg, code] - 50))
    return codes


def dc_levels(table, env, channel_series, codes):
    """Far-end DC levels of both lanes at the given codes, in mV."""
    def level(high, low, swing):
        return 1e3 * swing * 100 / (table[high, codes[CODE_OF[high]]]
                                    + table[low, codes[CODE_OF[low]]] + channel_series + 100)
    vdd = env["vdd"]
    nrz = level("nrz_up", "nrz_dn", vdd / 2)
    outer = level("hsd_up", "hsd_dn", vdd / 2)
    inner = level("lsd_src", "lsd_snk", vdd / 6)
    return [-nrz, nrz], [-outer, -inner, inner, outer]


CODE_OF = {"nrz_up": "zu", "nrz_dn": "zd", "hsd_up": "hu", "hsd_dn": "hd", "lsd_src": "ls", "lsd_snk": "lk"}


# FIGURES OF BENCH BLOCKS
SYMBOL_NAMES = {"+3": "p3", "+1": "p1", "-1": "m1", "-3": "m3"}


def symbol_figures(currents):
    """Each rail's current for every PAM4 symbol and its largest step, with the worse step of VR1 and VR2."""
    figures = {}
    for rail in ("vm", "vr1", "vr2"):
        for symbol, name in SYMBOL_NAMES.items():
            figures[f"{rail}_current_{name}_ma"] = currents[symbol][f"{rail}_ma"]
        figures[f"{rail}_current_step_ma"] = current_step_ma(currents, rail)
    figures["source_sink_current_step_ma"] = max(figures["vr1_current_step_ma"], figures["vr2_current_step_ma"])
    return figures


def block_figures(env):
    """Leg table, small-signal check and symbol currents at the corner's 50 ohm codes, with the V/I table."""
    table = leg_table(env)
    resistance = {key: vi for key, (vi, _) in table.items()}
    figures = {f"r_{leg}_code{code}_ohm": vi for (leg, code), vi in sorted(resistance.items())}
    for leg in LEGS:
        for code in CHECKED_CODES:
            figures[f"r_small_{leg}_code{code}_ohm"] = table[leg, code][1]
    figures["leg_linearity_error_pct"] = linearity_error_pct(table)[0]

    codes = codes_for_50_ohm(resistance)
    for leg, key in CODE_OF.items():
        figures[f"code_50_ohm_{leg}"] = codes[key]
    currents = symbol_currents(env, codes)
    figures.update(symbol_figures(currents))

    # vreg_mid draws what it sources from VDD
    supply = [values["vdd_ma"] + max(values["vm_ma"], 0) for values in currents.values()]
    figures["stack_current_ma"] = sum(supply) / len(supply)
    figures["stack_power_mw"] = env["vdd"] * figures["stack_current_ma"]
    return figures, resistance
