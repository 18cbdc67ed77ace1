import sys

from mobstak.sim import SPICEINIT, run_ngspice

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
    for index, group_legs in enumerate(LEG_SETS):
        for code in range(16):
            tag = f"s{index}c{code}"
            pins = {}
            for leg in group_legs:
                pin, _, _, share = LEGS[leg]
                pins[pin] = share
            gates = []
            for group in STACK_GROUPS:
                leg, side = group.rsplit("_", 1) if group not in ("s1", "s2") else (group, "")
                kind = "p" if leg in PMOS_GROUPS else "n"
                pin = ("txn_" if leg in PMOS_GROUPS else "txp_") + side
                active = leg in group_legs and LEGS[leg][0] == pin
                for bit in range(5):
                    on = active and (bit == 0 or code >> (bit - 1) & 1)
                    gates.append(f"{'on' if on else 'off'}_{kind}")
            for pin in ("txn_p", "txn_n", "txp_p", "txp_n"):
                share = pins.get(pin, 0.5)
                lines.append(f"v{pin}_{tag} {pin}_{tag} 0 {share * vdd:.6f}")
            lines.append(f"x{tag} vdd vm vr1 vr2 vss " + " ".join(f"{pin}_{tag}" for pin in ("txn_p", "txn_n", "txp_p", "txp_n")))
            lines.append("+ " + " ".join(gates) + " stack")
            for leg in group_legs:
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
