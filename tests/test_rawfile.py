import subprocess

import numpy as np
import pytest

from mobstak import measure
from mobstak.rawfile import RawFileError, read_plots, read

RESISTANCE = 1e3
CAPACITANCE = 1e-12
SUPPLY = 1.8
SUPPLY_LOAD = 1e3

DECK = """raw file check
vdd vdd 0 dc 1.8
rload vdd 0 1k
v1 in 0 pulse(0 1 1n 100p 100p 10n 20n) ac 1
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set filetype=binary
tran 10p 5n 0 10p
write tran_binary.raw
ac dec 5 1e6 1e10
write ac_binary.raw
set filetype=ascii
setplot tran1
write tran_ascii.raw
setplot ac1
write ac_ascii.raw
.endc
.end
"""

BATCH_DECK = """two plots
v1 in 0 pulse(0 1 1n 100p 100p 10n 20n) ac 1
r1 in out 1k
c1 out 0 1p
.options num_threads=1
.tran 10p 2n
.ac dec 5 1e6 1e10
.end
"""


def ngspice(folder, deck, *options):
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", *options, "deck.sp"], cwd=folder, check=True,
                   capture_output=True, timeout=120)


@pytest.fixture(scope="module")
def raw_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    ngspice(folder, DECK)
    return folder


# READING

def test_binary_transient(raw_folder):
    plot = read(raw_folder / "tran_binary.raw")
    assert {"time", "v(in)", "v(out)", "v(vdd)", "i(vdd)", "i(v1)"} <= set(plot)
    assert plot["time"].dtype == np.float64
    assert plot["time"][0] == 0 and plot["time"][-1] == pytest.approx(5e-9)
    assert np.all(np.diff(plot["time"]) > 0)
    assert np.allclose(plot["v(vdd)"], SUPPLY)
    assert np.allclose(plot["i(vdd)"], -SUPPLY / SUPPLY_LOAD)

    # RC response to a 100 ps ramp that starts at 1 ns
    tau = RESISTANCE * CAPACITANCE
    elapsed = plot["time"][-1] - 1e-9
    expected = 1 - (tau / 100e-12) * (np.exp(-(elapsed - 100e-12) / tau) - np.exp(-elapsed / tau))
    assert plot["v(out)"][-1] == pytest.approx(expected, abs=2e-3)


def test_binary_ac(raw_folder):
    plot = read(raw_folder / "ac_binary.raw")
    frequency = plot["frequency"]
    assert frequency.dtype == np.float64
    assert len(frequency) == 21 and frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    assert plot["v(out)"].dtype == np.complex128
    expected = 1 / (1 + 2j * np.pi * frequency * RESISTANCE * CAPACITANCE)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-9, atol=0)


def test_ascii_matches_binary(raw_folder):
    for analysis in ("tran", "ac"):
        binary = read(raw_folder / f"{analysis}_binary.raw")
        text = read(raw_folder / f"{analysis}_ascii.raw")
        assert set(binary) <= set(text)
        for name, values in binary.items():
            assert text[name].dtype == values.dtype
            assert np.allclose(text[name], values, rtol=1e-13, atol=1e-300)


def test_batch_file_with_two_plots(tmp_path):
    ngspice(tmp_path, BATCH_DECK, "-r", "batch.raw")
    plots = read_plots(tmp_path / "batch.raw")
    assert sorted(next(iter(plot)) for plot in plots) == ["frequency", "time"]
    with pytest.raises(RawFileError):
        read(tmp_path / "batch.raw", plot=2)


def test_supply_energy_sign_from_ngspice(raw_folder):
    plot = read(raw_folder / "tran_binary.raw")
    energy = measure.energy_per_bit(plot["time"], plot["v(vdd)"], plot["i(vdd)"], 1e-9, 5e-9, 8)
    assert energy == pytest.approx(SUPPLY**2 / SUPPLY_LOAD * 4e-9 / 8, rel=1e-9)


# BROKEN FILES

@pytest.mark.parametrize("name", ["tran_binary.raw", "ac_binary.raw", "tran_ascii.raw", "ac_ascii.raw"])
def test_truncated_file_fails(raw_folder, tmp_path, name):
    data = (raw_folder / name).read_bytes()
    for length in (len(data) - 20, len(data) // 2, 200):
        broken = tmp_path / name
        broken.write_bytes(data[:length])
        with pytest.raises(RawFileError):
            read(broken)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(empty)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "absent.raw")


def test_garbled_files_fail(raw_folder, tmp_path):
    data = (raw_folder / "tran_binary.raw").read_bytes()
    text = (raw_folder / "tran_ascii.raw").read_bytes()
    cases = {
        "count": data.replace(b"No. Points:", b"No. Points: x", 1),
        "more_points": data.replace(b"No. Points: ", b"No. Points: 1", 1),
        "trailing": data + b"\x00" * 64,
        "noise": bytes(range(256)) * 8,
        "text_number": text.replace(b"1.800000000000000e+00", b"1.8000000000000q0e+00", 1),
        "text_index": text.replace(b"\n 1\t", b"\n 7\t", 1),
    }
    for name, broken in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_bytes(broken)
        with pytest.raises(RawFileError):
            read(path)
