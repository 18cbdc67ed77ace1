import math
import re
import sys
from collections import defaultdict

# SHEETS AND CUTS
# Typical sheet resistance in ohm per square and resistance per cut, with Magic's cut arrays (border, size, space)
SHEET = {"m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
CUT = {"via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}
ARRAY = {"via1": (0.055, 0.15, 0.17), "via2": (0.04, 0.2, 0.2), "via3": (0.06, 0.2, 0.2), "via4": (0.19, 0.8, 0.8)}
RAIL_SHEET = 1 / (1 / SHEET["m2"] + 1 / SHEET["m3"])  # source and pin rails, met2 under met3
PITCH = 0.54
SOURCE_STRAP = 0.26  # met1 from every other finger up to its source rail
RESISTOR_END = (0.6, 1.3)  # via1 from a resistor head to the pin rail
OLD_BUS = 6.0  # width of the buses in a log that does not give it
CODE = 8  # base and segment 4 conduct

LEG_NAMES = ["nrz_up_p", "nrz_up_n", "nrz_dn_p", "nrz_dn_n", "hsd_up_p", "hsd_up_n", "hsd_dn_p", "hsd_dn_n",
             "lsd_src_p", "lsd_src_n", "lsd_snk_p", "lsd_snk_n", "s1_src", "s1_snk", "s2"]
NUMBER = r"(-?[0-9.]+)"


def cuts(via, width, height):
    border, size, space = ARRAY[via]
    count = [math.floor((side - 2 * border + space) / (size + space) + 1e-9) for side in (width, height)]
    return max(count[0], 0) * max(count[1], 0)


def read_log(path):
    groups, straps, feeders, ports = [], [], [], {}
    widths = defaultdict(lambda: OLD_BUS)
    for line in open(path):
        match = re.match(rf"group (\w+) (\d): band (\d+), (\d+) units, source (\w+) x {NUMBER} to {NUMBER}, "
                         rf"pin (\w+) x {NUMBER} to {NUMBER}, fingers up to {NUMBER}, source rail at {NUMBER}", line)
        if match:
            name, k, band, units, source, f1, f2, pin, r1, r2, top, rail = match.groups()
            groups.append(dict(leg=name, k=int(k), band=int(band), units=int(units), source=source,
                               source_x=(float(f1), float(f2)), pin=pin, pin_x=(float(r1), float(r2)),
                               top=float(top), rail=float(rail)))
            continue
        match = re.match(rf"strap (\w+) (\w+): band (\d+), x {NUMBER} to {NUMBER}, rail y {NUMBER} to {NUMBER}"
                         rf"(?:, via4 y {NUMBER} to {NUMBER})?", line)
        if match:
            net, role, band, *values = match.groups()
            strap = dict(net=net, role=role, band=int(band), x=(float(values[0]), float(values[1])),
                         y=(float(values[2]), float(values[3])))
            if values[4] is not None:
                strap["via4"] = (float(values[4]), float(values[5]))
            straps.append(strap)
            continue
        match = re.match(rf"feeder (\w+) (\w+): band (\d+), x {NUMBER} to {NUMBER}, bus at {NUMBER}, "
                         rf"y {NUMBER} to {NUMBER}", line)
        if match:
            net, role, band, x1, x2, bus, y1, y2 = match.groups()
            feeders.append(dict(net=net, role=role, band=int(band), x=(float(x1), float(x2)), bus=float(bus),
                                y=(float(y1), float(y2))))
            continue
        match = re.match(rf"port (\w+): y {NUMBER} to {NUMBER}", line)
        if match:
            ports[match.group(1)] = ("m5", [])
            continue
        match = re.match(rf"bus (\w+): x {NUMBER} to {NUMBER}, y", line)
        if match:
            widths[match.group(1)] = float(match.group(3)) - float(match.group(2))
        match = re.match(rf"bus (\w+): x {NUMBER}, y {NUMBER} to {NUMBER}, port at {NUMBER}", line)
        if match and match.group(1) != "s1_mid":
            ports[match.group(1)] = ("m4", [float(match.group(5))])
    for feeder in feeders:
        feeder["bus_width"] = widths[feeder["net"]]
    return groups, straps, feeders, ports


def strap_length(rail, landing):
    """Equivalent length of a strap from its rail to the via4 cuts that it hands its current to evenly."""
    low, high = landing
    if rail <= low or rail >= high:
        return min(abs(rail - low), abs(rail - high)) + (high - low) / 3
    below, above = rail - low, high - rail
    return (below ** 3 + above ** 3) / (3 * (high - low) ** 2)


def on(group, code=CODE):
    return group["k"] == 0 or code >> (group["k"] - 1) & 1


# ONE SIDE OF A LEG
# Each group's current spreads evenly over its span and goes to the straps within 2.5 um, then along the feeder
# to the bus. The result is the power-equivalent series resistance, so the figures of two paths add.
def side(leg, role, groups, straps, feeders, ports):
    own = [g for g in groups if g["leg"] == leg and on(g)]
    total = sum(g["units"] for g in own)
    band = own[0]["band"]
    net = own[0][role]
    span = "source_x" if role == "source" else "pin_x"
    terms = defaultdict(float)

    # device ends
    if role == "source":
        count = 0
        for g in own:
            fingers = round((g[span][1] - g[span][0]) / PITCH)
            count += fingers // 2 + 1
        length = own[0]["rail"] + 1.1 - own[0]["top"]
        terms["m1"] += SHEET["m1"] * length / SOURCE_STRAP / count
        terms["via1"] += CUT["via1"] / cuts("via1", SOURCE_STRAP, 2.0) / count
    else:
        terms["via1"] += CUT["via1"] / cuts("via1", *RESISTOR_END) / total

    # rails to straps
    mine = [s for s in straps if s["net"] == net and s["role"] == role and s["band"] == band]
    share = defaultdict(float)
    for g in own:
        x1, x2 = g[span]
        pieces = {}
        for index, s in enumerate(mine):
            centre = sum(s["x"]) / 2
            overlap = min(x2, centre + 2.5) - max(x1, centre - 2.5)
            if overlap > 0:
                pieces[index] = overlap
        if not pieces:
            middle = (x1 + x2) / 2
            pieces = {min(range(len(mine)), key=lambda i: abs(sum(mine[i]["x"]) / 2 - middle)): 1.0}
        covered = sum(pieces.values())
        for index, overlap in pieces.items():
            share[index] += g["units"] / total * overlap / covered
    feeder = next(f for f in feeders if f["net"] == net and f["band"] == band and f["role"] == role)
    height = feeder["y"][1] - feeder["y"][0]
    for index, current in share.items():
        s = mine[index]
        width = s["x"][1] - s["x"][0]
        rail = s["y"][1] - s["y"][0]
        terms["rail"] += current ** 2 * RAIL_SHEET * 2.5 / 6 / rail
        terms["via2"] += current ** 2 * CUT["via2"] / cuts("via2", 5.0, rail - 0.2)
        terms["via3"] += current ** 2 * CUT["via3"] / cuts("via3", width, rail - 0.2)
        landing = s.get("via4", feeder["y"])
        length = strap_length(sum(s["y"]) / 2, landing)
        terms["m4 strap"] += current ** 2 * SHEET["m4"] * length / width
        terms["via4"] += current ** 2 * CUT["via4"] / cuts("via4", width, landing[1] - landing[0])

    # feeder to the bus, each side of it on its own
    centre = feeder["bus"] + feeder["bus_width"] / 2
    for sign in (-1, 1):
        points = sorted(((abs(sum(mine[i]["x"]) / 2 - centre), current) for i, current in share.items()
                         if (sum(mine[i]["x"]) / 2 - centre) * sign > 0), reverse=True)
        carried = 0.0
        for (distance, current), following in zip(points, points[1:] + [(0.0, 0.0)]):
            carried += current
            terms["m5 feeder"] += carried ** 2 * SHEET["m5"] * (distance - following[0]) / height

    # bus to the nearest port, which is on met4 in the middle of the bus or on the feeder itself
    if net in ports:
        layer, places = ports[net]
        if layer == "m4":
            distance = min(abs(port - sum(feeder["y"]) / 2) for port in places)
            terms["via4"] += CUT["via4"] / cuts("via4", feeder["bus_width"], height)
            terms["m4 bus"] += SHEET["m4"] * distance / feeder["bus_width"]
    return net, dict(terms)


def estimate(path):
    groups, straps, feeders, ports = read_log(path)
    table = {}
    for leg in LEG_NAMES:
        table[leg] = {role: side(leg, role, groups, straps, feeders, ports) for role in ("source", "pin")}
    return table


# LAYERS OF THE SPICE LEVELS
# Each cut is counted with the metal above it, and the rails of met2 under met3 as met3.
GROUPS = {"m1": ["m1"], "m3": ["via1", "rail", "via2"], "m4": ["via3", "m4 strap", "via4", "m4 bus"],
          "m5": ["m5 feeder"]}
PINS = ["txn_p", "txn_n", "txp_p", "txp_n"]


def layers(sides):
    """A leg's estimate on each metal of GROUPS, in ohm."""
    result = dict.fromkeys(GROUPS, 0.0)
    for _, terms in sides.values():
        for layer, names in GROUPS.items():
            result[layer] += sum(terms.get(name, 0.0) for name in names)
    return result


def spice_table(table):
    """Mean ohm on each metal for the legs of every pin, and for the p and n legs of every leg type."""
    rows = {}
    for pin in PINS:
        legs = [leg for leg, sides in table.items() if sides["pin"][0] == pin]
        rows[pin] = {layer: sum(layers(table[leg])[layer] for leg in legs) / len(legs) for layer in GROUPS}
    for kind in sorted({leg.rsplit("_", 1)[0] for leg in table if leg[-2:] in ("_p", "_n")}):
        legs = [kind + "_p", kind + "_n"]
        rows[kind] = {layer: sum(layers(table[leg])[layer] for leg in legs) / 2 for layer in GROUPS}
    return rows


def main():
    paths = [argument for argument in sys.argv[1:] if not argument.startswith("--")]
    path = paths[0] if paths else "build/layout/stack.log"
    table = estimate(path)
    if "--spice" in sys.argv:
        print(f"{'':8}" + "".join(f"{layer + ' ohm':>10}{'squares':>9}" for layer in GROUPS) + f"{'total':>8}")
        for name, values in spice_table(table).items():
            cells = "".join(f"{values[layer]:10.4f}{values[layer] / SHEET[layer]:9.2f}" for layer in GROUPS)
            print(f"{name:8}{cells}{sum(values.values()):8.3f}")
        return
    if "--terms" in sys.argv:
        names = ["via1", "rail", "via2", "via3", "m4 strap", "via4", "m5 feeder", "m4 bus", "m1"]
        print(f"{'leg':10} {'side':6} {'net':6} " + " ".join(f"{name:>9}" for name in names))
        for leg, sides in table.items():
            for role, (net, terms) in sides.items():
                print(f"{leg:10} {role:6} {net:6} " + " ".join(f"{terms.get(name, 0.0):9.4f}" for name in names))
        return

    # met1 finger straps are listed apart, because the figure counts from the cuts into the rails up
    print(f"{'leg':10} {'source':>14} {'pin':>14} {'leg ohm':>8} {'of 50':>6} {'met1':>6}")
    for leg, sides in table.items():
        values = {}
        for role, (net, terms) in sides.items():
            values[role] = (net, sum(value for name, value in terms.items() if name != "m1"))
        total = values["source"][1] + values["pin"][1]
        strap = sides["source"][1].get("m1", 0.0)
        print(f"{leg:10} {values['source'][0]:>6} {values['source'][1]:7.3f} {values['pin'][0]:>6} "
              f"{values['pin'][1]:7.3f} {total:8.3f} {100 * total / 50:5.2f}% {strap:6.3f}")


if __name__ == "__main__":
    main()
