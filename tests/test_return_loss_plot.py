import struct
import subprocess
import sys

import numpy as np
import pytest

from mobstak import return_loss_plot, zqbench
from mobstak.sim import ROOT

BAND = np.logspace(6, 9, 121)
NAMED = np.linspace(50e6, 1e9, 20)


def write_sweeps(folder, ohms, band=BAND, named=NAMED):
    for table, frequency in (("band", band), ("named", named)):
        lines = ["frequency " + " ".join(f"d_{level} d_{level}" for level in zqbench.LEVELS)]
        lines += [f"{f:.8e} " + " ".join(f"{1 / ohms[level]:.8e} 0" for level in zqbench.LEVELS) for f in frequency]
        (folder / f"{table}.txt").write_text("\n".join(lines) + "\n")


def run_command(folder, out):
    return subprocess.run([sys.executable, "-m", "mobstak.return_loss_plot", str(folder), "--corner", "tt",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)


def test_mask_comes_from_the_rows():
    assert return_loss_plot.mask_limits() == {"low": 10.0, "high": 8.0}


def test_mask_row_without_a_minimum_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "return_loss_low"\nmin = 10\n\n[[spec]]\nname = "return_loss_high"\n')
    with pytest.raises(ValueError, match="return_loss_high"):
        return_loss_plot.mask_limits(config)


def test_curves_follow_each_level(tmp_path):
    ohms = {level: 100.0 + 10 * index for index, level in enumerate(zqbench.LEVELS)}
    ohms["pam_m1"] = 150.0
    write_sweeps(tmp_path, ohms)
    frequency, curves = return_loss_plot.level_curves(tmp_path)
    assert len(frequency) == len(BAND) + len(NAMED) and np.all(np.diff(frequency) >= 0)
    assert list(curves) == list(zqbench.LEVELS)
    assert curves["pam_m1"] == pytest.approx(np.full(len(frequency), 13.979), abs=1e-3)


def test_command_writes_the_plot(tmp_path):
    write_sweeps(tmp_path, {level: 120.0 for level in zqbench.LEVELS})
    result = run_command(tmp_path, tmp_path / "return_loss.png")
    assert result.returncode == 0, result.stderr
    png = (tmp_path / "return_loss.png").read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", png[16:24]) == (800, 500)


def test_command_fails_on_a_missing_or_short_sweep(tmp_path):
    write_sweeps(tmp_path, {level: 120.0 for level in zqbench.LEVELS}, band=BAND[:-2])
    result = run_command(tmp_path, tmp_path / "return_loss.png")
    assert result.returncode != 0 and "runs from" in result.stderr
    (tmp_path / "named.txt").unlink()
    result = run_command(tmp_path, tmp_path / "return_loss.png")
    assert result.returncode != 0 and "named.txt" in result.stderr
    assert not (tmp_path / "return_loss.png").exists()
