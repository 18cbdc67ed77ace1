import sys

import numpy as np

from mobstak import measure, rawfile
from mobstak.lanebench import CAPTURE_EDGE, LOGIC_DELAY_NS, clock_lines, code_nets, reset_state, stage_probes
from mobstak.sim import ROOT, SPICEINIT, corner, run_ngspice

STOP = 44e-9
RESET_RELEASE = 1e-9
SETTLED = 28e-9
SPICE_LEVELS = ["spice/clocks.sp", "spice/ser_nrz.sp", "spice/ser_pam.sp", "spice/stack_metal.sp",
                "spice/driver.sp"]
PINS = [f"nrz{k}" for k in range(8)] + [f"msb{k}" for k in range(8)] + [f"lsb{k}" for k in range(8)]
LINES = ["h3", "h2", "h1", "h0", "s1", "s2"]


def serialiser_deck(env):
    vdd = env["vdd"]
    delay = LOGIC_DELAY_NS[env["process"]] * 1e-9
    pins = " ".join(PINS)
    driver_codes = " ".join(code_nets()[:24])
    probes = {"vdd", "vss", "xtx.d", "xtx.db"} | {f"xtx.{line}" for line in LINES}
    for clock, _, data in stage_probes().values():
        probes.add(clock)
        probes.update(data)
    saves = " ".join(f"v({net})" for net in sorted(probes)) + " i(vsupply) i(vserialiser)"
    includes = [env["header"], env["netlist"], ROOT / "build/lib/sc_hd.spice", ROOT / "benches/channel.sp",
                ROOT / "benches/logic_bridge.sp"] + [ROOT / level for level in SPICE_LEVELS]
    lines = [f"* mobstak serialiser at {env['name']}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        "* CLOCKS, SERIALISERS AND PRE-DRIVERS WITH THE STACK",
        # Instance names follow the transmitter's, so the lane's probes and reset state apply unchanged.
        f".subckt serialiser_path vdd vdd_ser vss ck_p ck_n vm vr1 vr2 txn_p txn_n txp_p txp_n clk_ser clk_word {pins}",
        "xclocks ck_p ck_n ckf ckfb ck2s ck2sb ck4s ck4sb clk_ser clk_word vdd_ser vss clocks",
        "xnrz nrz0 nrz1 nrz2 nrz3 nrz4 nrz5 nrz6 nrz7 ck4s ck4sb ck2s ck2sb ckf ckfb d db vdd_ser vss ser_nrz",
        "xpam msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7",
        "+ ck4s ck4sb ck2s ck2sb ckf ckfb h3 h2 h1 h0 s1 s2 vdd_ser vss ser_pam",
        # stack_en high
        "xdriver d db h3 h2 h1 h0 s1 s2 " + driver_codes + " vdd",
        "+ vdd vm vr1 vr2 vss txn_p txn_n txp_p txp_n driver",
        "xdecap vdd vss decap",
        ".ends serialiser_path",
        "",
        "* SUPPLIES THROUGH THE PACKAGE",
        # The serialisers draw through their own zero-volt source, so their power is read apart from the legs.
        f"vsupply vdd_board 0 {vdd}",
        "rpkg_vdd vdd_board vdd_pkg 0.1",
        "lpkg_vdd vdd_pkg vdd 1n",
        "rpkg_vss vss vss_pkg 0.1",
        "lpkg_vss vss_pkg 0 1n",
        "vserialiser vdd vdd_ser 0",
        "",
        "* REGULATED RAILS, HELD BY THE BENCH",
        f"vvm vm vss {vdd / 2:.6f}",
        f"vvr1 vr1 vss {vdd / 3:.6f}",
        f"vvr2 vr2 vss {vdd / 6:.6f}",
        "",
        *clock_lines(vdd),
        "",
        "* LOGIC",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 100e-12} {vdd})",
        f"xlogic clk_ser clk_word rst_n vss vss {pins} vdd vss logic_bridge logic_delay={delay}",
        "",
        "* SERIALISERS AND LOAD",
        f"xtx vdd vdd_ser vss ck_p ck_n vm vr1 vr2 txn_p txn_n txp_p txp_n clk_ser clk_word {pins} serialiser_path",
        "xpad_nrz txn_p txn_n pads",
        "xterm_nrz txn_p txn_n rx_term",
        "xpad_pam txp_p txp_n pads",
        "xterm_pam txp_p txp_n rx_term",
        "",
        "* START STATE",
        *reset_state(vdd),
        "",
        f".save {saves}",
        ".options klu",
        f".tran 2p {STOP:.4e} 0 5p",
        ".control",
        "set filetype=binary",
        "set xtrtol=7",
        "run",
        "write serialiser.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS
def hold_margin(time, data_list, clock, edge, period, threshold):
    """Smallest time from a capturing clock edge to the next data crossing, as a share of period."""
    time, clock = measure._waveform(time, clock)
    if edge not in ("rise", "fall"):
        raise ValueError('edge must be "rise" or "fall"')
    if not period > 0:
        raise ValueError("period must be positive")
    if not len(data_list):
        raise ValueError("no data signal given")
    data_crossings = np.sort(np.concatenate(
        [measure._crossings(time, measure._waveform(time, data)[1], threshold, None) for data in data_list]))
    if len(data_crossings) < 2:
        raise ValueError("the data cross the threshold less than twice")
    edges = measure._crossings(time, clock, threshold, edge)
    edges = edges[(edges >= data_crossings[0]) & (edges < data_crossings[-1])]
    if not len(edges):
        raise ValueError("no capturing clock edge between data crossings")
    following = data_crossings[np.searchsorted(data_crossings, edges, side="right")]
    return float((following - edges).min() / period)


def edge_skew(time, signals, threshold, edge, gap):
    """Widest spread of a group of crossings, a group being crossings closer than gap to the next."""
    every = np.sort(np.concatenate(
        [measure._crossings(*measure._waveform(time, volts), threshold, edge) for volts in signals]))
    if len(every) < 2:
        raise ValueError("too few crossings to compare")
    groups = np.split(every, np.flatnonzero(np.diff(every) > gap) + 1)
    return float(max(group[-1] - group[0] for group in groups))


def duty_cycle(time, clock, threshold):
    """High time over period, from the first rising edge over whole cycles."""
    time, clock = measure._waveform(time, clock)
    rises = measure._crossings(time, clock, threshold, "rise")
    falls = measure._crossings(time, clock, threshold, "fall")
    if len(rises) < 2:
        raise ValueError("the clock has less than one whole cycle")
    falls = falls[falls > rises[0]]
    cycles = min(len(rises) - 1, len(falls))
    if not cycles:
        raise ValueError("the clock has no falling edge inside a cycle")
    return float((falls[:cycles] - rises[:cycles]).sum() / (rises[cycles] - rises[0]))


def margin_figures(time, data, vdd):
    """Settling and hold margin of each stage over the whole run, in percent of its clock period, from waveforms
    by probe name (v(net))."""
    probes = stage_probes()
    missing = sorted({f"v({net})" for clock, _, nets in probes.values() for net in [clock, *nets]} - set(data))
    if missing:
        raise ValueError(f"no waveform of {', '.join(missing)}")
    figures = {}
    for name, (clock, period, nets) in probes.items():
        signals = [data[f"v({net})"] for net in nets]
        figures[f"{name}_pct"] = 100 * measure.settling_margin(
            time, signals, data[f"v({clock})"], CAPTURE_EDGE, period, vdd / 2)
        figures[name.replace("settle", "hold") + "_pct"] = 100 * hold_margin(
            time, signals, data[f"v({clock})"], CAPTURE_EDGE, period, vdd / 2)
    return figures


def stage_figures(data, vdd):
    time = data["time"]

    # settling and hold, on the lane's probes and capturing edge
    figures = margin_figures(time, data, vdd)

    # final-stage alignment after start-up
    window = time >= SETTLED
    outputs = [data[f"v(xtx.{net})"][window] for net in LINES + ["d", "db"]]
    figures["final_skew_ps"] = 1e12 * max(edge_skew(time[window], outputs, vdd / 2, edge, 200e-12)
                                          for edge in ("rise", "fall"))
    figures["final_rise_fall_skew_ps"] = 1e12 * edge_skew(time[window], outputs, vdd / 2, None, 200e-12)
    figures["ckf_duty_pct"] = 100 * duty_cycle(time[window], data["v(xtx.ckf)"][window], vdd / 2)

    # serialiser and clock power
    current = data["i(vserialiser)"][window]
    figures["serialiser_power_mw"] = 1e3 * vdd * float(np.trapezoid(current, time[window])
                                                       / (time[window][-1] - time[window][0]))
    return figures


def serialiser():
    env = corner()
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "serialiser.sp"
    deck.write_text(serialiser_deck(env))
    cpu = run_ngspice(deck)
    try:
        figures = stage_figures(rawfile.read(folder / "serialiser.raw"), env["vdd"])
    except ValueError as error:
        sys.exit(f"bench serialiser: {error}, see {folder / 'serialiser.log'}")
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    serialiser()
