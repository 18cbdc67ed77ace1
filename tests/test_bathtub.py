import math
import subprocess
import sys

import numpy as np
import pytest

from mobstak import bathtub, model
from mobstak.sim import ROOT

STEP = 1e-12
PER_UI = 500
PERIOD = 100 * PER_UI
CENTRE = 20000
NRZ = [-0.01, 0.01]
PAM4 = [-0.03, -0.01, 0.01, 0.03]
CLEAN = dict(noise_rms=2e-3, jitter_rms=0)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def rectangle(taps=(), centre=CENTRE, period=PERIOD):
    """Periodic pulse of one UI at height 1 centred on centre, plus optional later UIs at the given heights.

    The centre sample is raised by 1e-9 so that it is the peak that the offsets count from.
    """
    pulse = np.zeros(period)
    for index, height in enumerate([1.0, *taps]):
        first = centre - PER_UI // 2 + index * PER_UI
        pulse[np.arange(first, first + PER_UI) % period] = height
    pulse[centre % period] += 1e-9
    return pulse


def triangle(peak=CENTRE, width=300):
    distance = np.abs(np.arange(PERIOD) - peak)
    return np.clip(1 - np.minimum(distance, PERIOD - distance) / width, 0, None)


# KNOWN ANSWERS

def test_clean_nrz_bathtub_is_the_gaussian_tail_and_half_where_the_cursor_vanishes():
    _, log_ber = bathtub.bathtub(rectangle(), NRZ, STEP, **CLEAN)

    # the last offset samples the next UI, where the pulse is zero
    assert log_ber[:-1] == pytest.approx(math.log10(q(5)), abs=1e-4)
    assert log_ber[-1] == pytest.approx(math.log10(0.5), abs=1e-4)


def test_clean_pam4_bathtub_counts_inner_levels_twice():
    _, log_ber = bathtub.bathtub(rectangle(), PAM4, STEP, **CLEAN)
    assert log_ber[:-1] == pytest.approx(math.log10(0.75 * q(5)), abs=1e-4)

    # with the cursor gone, each of the four levels is decided by the one before it
    assert log_ber[-1] == pytest.approx(math.log10(3 / 8), abs=1e-4)


def test_isi_makes_the_bathtub_worse_everywhere_inside_the_ui():
    _, clean = bathtub.bathtub(rectangle(), NRZ, STEP, **CLEAN)
    offsets, isi = bathtub.bathtub(rectangle([0.2]), NRZ, STEP, **CLEAN)
    inside = np.abs(offsets) < 0.5
    assert np.all(isi[inside] > clean[inside] + 0.5)
    assert isi[inside] == pytest.approx(math.log10(0.5 * (q(4) + q(6))), abs=1e-4)


def test_best_of_the_bathtub_is_the_ber_estimate():
    for pulse, levels in ((triangle(), [-0.1, 0.1]), (triangle() + 0.2 * triangle(CENTRE + 600), PAM4)):
        offsets, log_ber = bathtub.bathtub(pulse, levels, STEP)
        estimate = model.ber_estimate(pulse, levels, STEP)
        assert log_ber[np.abs(offsets) <= 0.25].min() == estimate
        assert log_ber.min() == estimate


SHORT = 20 * PER_UI


@pytest.mark.parametrize("centre", [10, 250, SHORT - 260, SHORT - 1])
def test_bathtub_does_not_depend_on_where_the_peak_sits(centre):
    _, reference = bathtub.bathtub(rectangle([0.2, -0.1], SHORT // 2, SHORT), NRZ, STEP)
    _, moved = bathtub.bathtub(rectangle([0.2, -0.1], centre, SHORT), NRZ, STEP)
    assert moved == pytest.approx(reference, abs=1e-9)


def test_offsets_cross_the_ui_on_the_estimate_lattice():
    offsets, _ = bathtub.bathtub(rectangle(), NRZ, STEP, **CLEAN)
    samples = np.round(offsets * PER_UI).astype(int)
    assert samples[0] == -PER_UI // 2 and samples[-1] == PER_UI // 2
    assert np.all(np.diff(samples) > 0) and np.all(np.diff(samples) <= 10)
    assert set(model.ber_offsets(STEP)) <= set(samples)


def test_an_eye_wider_than_the_window_is_followed_until_it_closes():
    offsets, log_ber = bathtub.bathtub(rectangle(), [-0.02, 0.02], STEP, **CLEAN)
    assert offsets[0] < -0.5 and log_ber[0] > -12
    assert np.all(log_ber[1:-1] <= -12) and log_ber[-1] > -12
    assert bathtub.eye_opening(offsets, log_ber) == pytest.approx(1.0, abs=0.02)


def test_an_eye_open_everywhere_stops_a_whole_ui_out(monkeypatch):
    monkeypatch.setattr(model, "ber_at_offset", lambda *arguments, **conditions: -20.0)
    offsets, _ = bathtub.bathtub(rectangle(), NRZ, STEP)
    assert offsets[0] == -1 and offsets[-1] == 1


# EYE OPENING

OFFSETS = np.linspace(-0.5, 0.5, 11)
CURVE = np.array([-1, -4, -8, -11, -14, -16, -15, -13, -9, -5, -2], dtype=float)


def test_eye_opening_interpolates_both_edges():
    # from -14 at -0.1 to -11 at -0.2, and from -13 at 0.2 to -9 at 0.3
    expected = (0.2 + 0.25 * 0.1) - (-0.1 - 2 / 3 * 0.1)
    assert bathtub.eye_opening(OFFSETS, CURVE) == pytest.approx(expected, abs=1e-12)
    assert bathtub.eye_opening(-OFFSETS[::-1], CURVE[::-1]) == pytest.approx(expected, abs=1e-12)


def test_eye_opening_closed_touching_and_wide_open():
    assert bathtub.eye_opening(OFFSETS, CURVE + 5) == 0
    assert bathtub.eye_opening(OFFSETS, CURVE - CURVE.min() - 12) == 0
    assert bathtub.eye_opening(OFFSETS, CURVE - 20) == pytest.approx(1.0)


def test_eye_opening_keeps_to_the_span_around_the_best_offset():
    curve = CURVE.copy()
    curve[0] = -13
    assert bathtub.eye_opening(OFFSETS, curve) == pytest.approx(bathtub.eye_opening(OFFSETS, CURVE))


# PULSE FILES

def test_pulse_file_round_trip(tmp_path):
    pulse = triangle()
    model.write_pulse(tmp_path / "pulse_pam.txt", pulse, PAM4, STEP)
    read, levels, time_step = bathtub.read_pulse(tmp_path / "pulse_pam.txt")
    assert np.array_equal(read, pulse)
    assert list(levels) == PAM4
    assert time_step == STEP


@pytest.mark.parametrize("header, values", [
    ("", None),
    ("step 1e-12 levels -0.01 0.01", None),
    ("time_step 1e-12 levels -0.01 0.0 0.01", None),
    ("time_step 1e-12 levels 0.01 -0.01", None),
    ("time_step 1e-12 levels -0.01 nan", None),
    ("time_step fast levels -0.01 0.01", None),
    ("time_step -1e-12 levels -0.01 0.01", None),
    ("time_step 3e-12 levels -0.01 0.01", None),
    ("time_step 1e-12 levels -0.01 0.01", "0.5\nhigh\n"),
    ("time_step 1e-12 levels -0.01 0.01", "0.5\n\n0.5\n"),
    ("time_step 1e-12 levels -0.01 0.01", "inf\n"),
    ("time_step 1e-12 levels -0.01 0.01", "0.5\n" * PER_UI),
])
def test_garbled_pulse_file_fails(tmp_path, header, values):
    path = tmp_path / "pulse_nrz.txt"
    if values is None:
        values = "0.5\n" * 2 * PER_UI
    else:
        values += "0.5\n" * 2 * PER_UI if values.count("\n") < PER_UI else ""
    path.write_text(header + "\n" + values)
    with pytest.raises(model.ModelError):
        bathtub.read_pulse(path)


def test_missing_pulse_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no pulse file"):
        bathtub.read_pulse(tmp_path / "pulse_nrz.txt")


# COMMAND

def run_command(folder, out):
    return subprocess.run([sys.executable, "-m", "mobstak.bathtub", str(folder), "--corner", "tt", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_plots_and_prints_both_lanes(tmp_path):
    model.write_pulse(tmp_path / "pulse_nrz.txt", rectangle(centre=5000, period=SHORT), [-0.02, 0.02], STEP)
    model.write_pulse(tmp_path / "pulse_pam.txt", rectangle([0.2], 5000, SHORT), PAM4, STEP)
    result = run_command(tmp_path, tmp_path / "bathtub.png")
    assert result.returncode == 0, result.stderr
    figures = model.read_figures(result.stdout)
    assert set(figures) == {"nrz_eye_opening_ui", "nrz_best_log10_ber", "pam4_eye_opening_ui", "pam4_best_log10_ber"}
    # the eye closes where the outermost of the 15 jitter nodes, 6.36 sigma out, leaves the UI
    assert figures["nrz_eye_opening_ui"] == pytest.approx(1 - 2 * 6.36 * 10e-12 / model.UI, abs=0.04)
    assert figures["pam4_eye_opening_ui"] == 0
    assert (tmp_path / "bathtub.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_fails_clearly_on_a_missing_or_garbled_file(tmp_path):
    model.write_pulse(tmp_path / "pulse_nrz.txt", rectangle(), NRZ, STEP)
    result = run_command(tmp_path, tmp_path / "bathtub.png")
    assert result.returncode != 0
    assert "no pulse file" in result.stderr and "pulse_pam.txt" in result.stderr

    (tmp_path / "pulse_pam.txt").write_text("time_step 1e-12 levels -0.03 -0.01 0.01 0.03\n0.5\nx\n")
    result = run_command(tmp_path, tmp_path / "bathtub.png")
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not (tmp_path / "bathtub.png").exists()
