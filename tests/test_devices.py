import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

# ACCEPTED DEVICES
# The specification's devices with the kit's fixed-width res_high_po variants, and the kit's metal and
# local-interconnect resistors for wiring. A MOS capacitor is an nfet_01v8 or pfet_01v8 like any other.
DEVICES = {f"sky130_fd_pr__{name}" for name in (
    "nfet_01v8", "pfet_01v8", "cap_mim_m3_1", "res_high_po",
    "res_high_po_0p35", "res_high_po_0p69", "res_high_po_1p41", "res_high_po_2p85", "res_high_po_5p73")}
WIRES = {f"sky130_fd_pr__res_generic_{layer}" for layer in ("l1", "m1", "m2", "m3", "m4", "m5")}
WIRE_LOAD_MAX = 1e-12  # a larger ideal capacitor in a SPICE level would be a device, not a wire
CONTROL_CARDS = {".subckt", ".ends", ".param"}
SCALES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# NETLISTS
def project_netlists(root=ROOT):
    """Leaf cell netlists, SPICE levels and the extracted stack, each with its kind. Fails on a missing one."""
    cells = sorted((root / "cells").glob("*.sch"))
    if not cells:
        raise FileNotFoundError(f"no cell schematic in {root / 'cells'}")
    netlists = [(root / "build/sch" / f"{cell.stem}.spice", "cell") for cell in cells]
    levels = sorted((root / "spice").glob("*.sp"))
    if not levels:
        raise FileNotFoundError(f"no SPICE level in {root / 'spice'}")
    netlists += [(level, "level") for level in levels]
    netlists.append((root / "build/layout/stack.spice", "extracted"))
    missing = [str(path) for path, _ in netlists if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing {', '.join(missing)}, run make sch layout")
    return netlists


def cards(text):
    """Cards with continuations joined, comments dropped and quoted or braced values emptied."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    cleaned = [re.sub(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"", "''", re.split(r"\s\$", card)[0]) for card in joined]
    return [card.split() for card in cleaned if card.strip()]


def subcircuits(netlists):
    names = set()
    for path, _ in netlists:
        names |= {words[1].lower() for words in cards(path.read_text()) if words[0].lower() == ".subckt"}
    return names


def farads(value):
    match = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", value.lower())
    if not match:
        return None
    suffix = match.group(2)
    scale = 1e6 if suffix.startswith("meg") else SCALES.get(suffix[:1], 1.0)
    return float(match.group(1)) * scale


def card_fault(words, kind, defined):
    """Why a card lies outside the accepted set, or None."""
    letter = words[0][0].lower()
    positional = [word for word in words if "=" not in word]
    if letter == ".":
        return None if words[0].lower() in CONTROL_CARDS else "control card"
    if letter == "x":
        if len(positional) < 3:
            return "unparsed instance"
        target = positional[-1].lower()
        if target in DEVICES or target in defined and not target.startswith("sky130_"):
            return None
        return f"device {target}" if target.startswith("sky130_") else f"unknown subcircuit {target}"
    if letter == "r":
        if len(positional) == 4 and positional[3].lower() in WIRES:
            return None
        return "resistor other than a kit wire resistor"
    if letter == "c":
        # wire-load estimates in SPICE levels and extracted parasitics
        value = farads(words[3]) if len(words) == 4 else None
        if kind == "cell" or value is None or not value >= 0:
            return "capacitor other than a kit device"
        if kind == "level" and value > WIRE_LOAD_MAX:
            return f"wire load of {value:.3g} F"
        return None
    return f"element {words[0][0].upper()}"


def device_faults(netlists):
    """Every card outside the accepted set, as 'file: card: reason'."""
    defined = subcircuits(netlists)
    faults = []
    for path, kind in netlists:
        for words in cards(path.read_text()):
            reason = card_fault(words, kind, defined)
            if reason:
                name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path.name
                faults.append(f"{name}: {words[0]}: {reason}")
    return faults


# PROJECT
def test_only_the_specification_devices_are_used():
    netlists = project_netlists()
    faults = device_faults(netlists)
    assert not faults, f"{len(faults)} cards outside the accepted devices:\n" + "\n".join(faults)


def test_every_cell_has_its_netlist():
    netlists = project_netlists()
    cells = [path for path, kind in netlists if kind == "cell"]
    assert len(cells) == len(list((ROOT / "cells").glob("*.sch"))) > 0
    for path in cells:
        assert any(words[:2] == [".subckt", path.stem] for words in cards(path.read_text())), path


def test_the_names_are_the_kit_devices():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    devices = set()
    for path in (kit / "libs.ref/sky130_fd_pr/spice").glob("*.spice"):
        devices |= {words[1].lower() for words in cards(path.read_text(errors="replace"))
                    if words[0].lower() == ".subckt" and len(words) > 1}
    assert DEVICES <= devices, DEVICES - devices
    models = set()
    for path in (kit / "libs.tech/ngspice").glob("*.spice"):
        models |= {words[1].lower() for words in cards(path.read_text(errors="replace"))
                   if words[0].lower() == ".model" and len(words) > 1}
    assert WIRES <= models, WIRES - models


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="no cell"):
        project_netlists(tmp_path)

    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/ladder.sch").write_text("v {xschem version=3.4.5}\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/tx.sp").write_text("* TRANSMITTER\n")
    with pytest.raises(FileNotFoundError, match="ladder.spice"):
        project_netlists(tmp_path)

    (tmp_path / "build/sch").mkdir(parents=True)
    (tmp_path / "build/sch/ladder.spice").write_text(".subckt ladder a b\n.ends\n")
    with pytest.raises(FileNotFoundError, match="stack.spice"):
        project_netlists(tmp_path)

    (tmp_path / "build/layout").mkdir(parents=True)
    (tmp_path / "build/layout/stack.spice").write_text(".subckt stack a b\n.ends\n")
    assert len(project_netlists(tmp_path)) == 3
    (tmp_path / "spice/tx.sp").unlink()
    with pytest.raises(FileNotFoundError, match="no SPICE level"):
        project_netlists(tmp_path)


# CASES
@pytest.mark.parametrize("case, kind, device", [
    ("devices_nfet_lvt.spice", "cell", "sky130_fd_pr__nfet_01v8_lvt"),
    ("devices_cap_mim_m3_2.spice", "cell", "sky130_fd_pr__cap_mim_m3_2"),
    ("devices_pfet_lvt.spice", "extracted", "sky130_fd_pr__pfet_01v8_lvt"),
])
def test_a_device_outside_the_list_is_named(case, kind, device):
    faults = device_faults([(CASES / case, kind)])
    assert len(faults) == 1 and f"device {device}" in faults[0], faults


def test_the_specification_devices_are_accepted():
    assert device_faults([(CASES / "devices_accepted.spice", "cell")]) == []


def level(*lines):
    return ".subckt level a b vdd vss\n" + "\n".join(lines) + "\n.ends level\n"


@pytest.mark.parametrize("line, kind", [
    ("m1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15", "level"),
    ("xm1 a b vss vss sky130_fd_pr__nfet_01v8_hvt w=1 l=0.15", "level"),
    ("xm1 a b vss vss sky130_fd_pr__special_nfet_01v8 w=1 l=0.15", "cell"),
    ("xbuf a vss vss vdd vdd b sky130_fd_sc_hd__buf_2", "level"),
    ("xr1 a b vss sky130_fd_pr__res_xhigh_po w=0.35 l=2", "extracted"),
    ("rm1 a b sky130_fd_pr__res_generic_po w=1 l=2", "level"),
    ("r1 a b 100", "level"),
    ("r1 a b", "cell"),
    ("cw_a a vss 5f", "cell"),
    ("cw_a a vss 2p", "level"),
    ("cw_a a vss mycap w=1", "extracted"),
    ("c1 a vss -3f", "extracted"),
    ("d1 a vss sky130_fd_pr__diode_pw2nd_05v5", "level"),
    ("v1 a vss 0", "level"),
    ("b1 a vss v=v(b)", "level"),
    ("l1 a b 1n", "level"),
    (".model mycap c", "level"),
    (".include other.spice", "level"),
    ("x1 a", "level"),
])
def test_other_elements_fail(line, kind, tmp_path):
    path = tmp_path / "level.sp"
    path.write_text(level(line))
    assert len(device_faults([(path, kind)])) == 1


def test_wire_loads_calls_and_parasitics_pass(tmp_path):
    path = tmp_path / "level.sp"
    path.write_text(level("* WIRE LOADS", "cw_a a vss 30f $ estimate", "cw_b b vss 1p", "xinner a b vdd vss level",
                          "rwire a b sky130_fd_pr__res_generic_m3 w=10", "rlocal a b sky130_fd_pr__res_generic_l1 w=1",
                          "XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='W * 0.29' m=1"))
    assert device_faults([(path, "level")]) == []
    path.write_text(level("C1 a vss 1.22105f $ **FLOATING", "C2 a b 12.5f", "X0 a b vss sky130_fd_pr__res_high_po w=1 l=2"))
    assert device_faults([(path, "extracted")]) == []
