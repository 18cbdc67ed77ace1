import math

import numpy as np
import pytest

from mobstak import measure, model, prbs

STEP = 1e-12
PER_UI = 500
PERIOD = 100 * PER_UI


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def rectangle(taps=None):
    """Periodic pulse of one UI at height 1, plus optional later UIs at the given heights."""
    pulse = np.zeros(PERIOD)
    pulse[1000:1000 + PER_UI] = 1.0
    for index, height in enumerate(taps or [], start=1):
        pulse[1000 + index * PER_UI:1000 + (index + 1) * PER_UI] = height
    return pulse


# PULSE TABLE

def triangle(peak):
    distance = np.abs(np.arange(PERIOD) - peak)
    return np.clip(1 - np.minimum(distance, PERIOD - distance) / 300, 0, None)


def test_pulse_table_puts_the_peak_at_its_tap_and_middle_step():
    table = model.pulse_table(triangle(20000), STEP)
    assert table.shape == (model.TAPS, model.STEPS)
    assert table[model.PRE_CURSOR_UI, model.STEPS // 2] == pytest.approx(1.0)
    assert table.max() == pytest.approx(1.0)
    # one step (10 ps) either side of the peak
    assert table[model.PRE_CURSOR_UI, model.STEPS // 2 - 1] == pytest.approx(1 - 10 / 300)
    assert table[model.PRE_CURSOR_UI, model.STEPS // 2 + 1] == pytest.approx(1 - 10 / 300)


@pytest.mark.parametrize("peak", [400, 20000, PERIOD - 100])
def test_pulse_table_does_not_depend_on_where_the_pulse_sits(peak):
    assert np.allclose(model.pulse_table(triangle(peak), STEP), model.pulse_table(triangle(20000), STEP))


def test_pulse_table_rejects_bad_input():
    bad = triangle(20000)
    bad[5] = np.nan
    with pytest.raises(ValueError):
        model.pulse_table(bad, STEP)
    with pytest.raises(ValueError):
        model.pulse_table(triangle(20000)[:1000], STEP)
    with pytest.raises(ValueError):
        model.pulse_table(triangle(20000), 3e-12)


# REGULATOR PARAMETERS

LOG = """Circuit: regulator output impedance
rail_dc 0.9 0.6 0.3
zout vm 0.8 50 0.5
zout vr1 0.4 120 1.0
zout vr2 0.2 40 2.0
zloop vm 4e6
zloop vr1 1.25e6
zloop vr2 2.5e6
"""


def test_regulator_log_known_answer():
    rail_dc, peaks, taus, loop_taus = model.read_regulator_log(LOG)
    assert rail_dc == (0.9, 0.6, 0.3)
    assert peaks == (50, 120, 40)
    # decoupling from the impedance at 2 GHz: 0.5 ohm is 159 pF, times the 50 ohm peak
    assert taus[0] == pytest.approx(50 / (2 * math.pi * 2e9 * 0.5))
    assert taus[1] == pytest.approx(120 / (2 * math.pi * 2e9 * 1.0))
    # loop recovery from the lower corner: 1.25 MHz is 127 ns, and each rail keeps its own
    assert loop_taus[1] == pytest.approx(1 / (2 * math.pi * 1.25e6))
    assert loop_taus[0] == pytest.approx(loop_taus[1] * 1.25e6 / 4e6)
    assert loop_taus[2] == pytest.approx(loop_taus[1] / 2)


def test_regulator_log_missing_or_garbled_fails():
    with pytest.raises(model.ModelError):
        model.read_regulator_log(LOG.replace("zout vr2 0.2 40 2.0\n", ""))
    with pytest.raises(model.ModelError):
        model.read_regulator_log(LOG.replace("rail_dc 0.9 0.6 0.3\n", ""))
    with pytest.raises(model.ModelError):
        model.read_regulator_log(LOG.replace("zout vm 0.8 50 0.5", "zout vm 80 50 0.5"))
    with pytest.raises(ValueError):
        model.read_regulator_log(LOG.replace("0.8 50", "0.8 fifty"))


def test_regulator_log_needs_a_physical_loop_corner():
    with pytest.raises(model.ModelError):
        model.read_regulator_log(LOG.replace("zloop vr1 1.25e6\n", ""))
    with pytest.raises(model.ModelError):
        model.read_regulator_log(LOG.replace("zloop vr1 1.25e6", "zloop vr1 -1.25e6"))
    # a corner above the decoupling pole, 50 ohm and 0.5 ohm at 2 GHz put it near 20 MHz
    with pytest.raises(model.ModelError):
        model.read_regulator_log(LOG.replace("zloop vm 4e6", "zloop vm 4e7"))
    with pytest.raises(ValueError):
        model.read_regulator_log(LOG.replace("zloop vr2 2.5e6", "zloop vr2 fast"))


# BER ESTIMATE

def test_log_q_matches_erfc_and_stays_finite_far_out():
    for x in (-3, -0.5, 0, 0.7, 2, 5, 9):
        assert math.exp(model.log_q(x)) == pytest.approx(q(x), rel=1e-6)
    # Q(40) underflows a double, its log does not
    assert model.log_q(40.0) == pytest.approx(-800 - math.log(40 * math.sqrt(2 * math.pi)), rel=1e-4)


def test_isi_distribution_enumerates_every_pattern():
    values, probability = model.isi_distribution([0.2, -0.1], [-1, 1], 0.01)
    found = {round(value, 6): p for value, p in zip(values, probability) if p > 0}
    assert found == {-0.1: 0.25, -0.3: 0.25, 0.3: 0.25, 0.1: 0.25}
    assert probability.sum() == pytest.approx(1.0)


def test_ber_of_a_clean_nrz_pulse_is_the_gaussian_tail():
    estimate = model.ber_estimate(rectangle(), [-0.01, 0.01], STEP, noise_rms=2e-3, jitter_rms=0)
    assert estimate == pytest.approx(math.log10(q(5)), abs=1e-3)
    half = model.ber_estimate(rectangle(), [-0.005, 0.005], STEP, noise_rms=2e-3, jitter_rms=0)
    assert half == pytest.approx(math.log10(q(2.5)), abs=1e-3)


def test_ber_of_a_clean_pam4_pulse_counts_inner_levels_twice():
    levels = [-0.03, -0.01, 0.01, 0.03]
    estimate = model.ber_estimate(rectangle(), levels, STEP, noise_rms=2e-3, jitter_rms=0)
    assert estimate == pytest.approx(math.log10(0.75 * q(5)), abs=1e-3)


@pytest.mark.parametrize("tap", [0.2, -0.2])
def test_ber_with_one_post_cursor_either_sign(tap):
    estimate = model.ber_estimate(rectangle([tap]), [-0.01, 0.01], STEP, noise_rms=2e-3, jitter_rms=0)
    assert estimate == pytest.approx(math.log10(0.5 * (q(4) + q(6))), abs=2e-3)


def test_jitter_costs_nothing_on_a_flat_top_and_something_on_a_slope():
    flat = model.ber_estimate(rectangle(), [-0.01, 0.01], STEP, noise_rms=2e-3, jitter_rms=10e-12)
    assert flat == pytest.approx(math.log10(q(5)), abs=1e-3)
    sloped = triangle(20000)
    still = model.ber_estimate(sloped, [-0.01, 0.01], STEP, noise_rms=2e-3, jitter_rms=0)
    shaken = model.ber_estimate(sloped, [-0.01, 0.01], STEP, noise_rms=2e-3, jitter_rms=20e-12)
    assert shaken > still + 0.1


def test_ber_rejects_bad_input():
    with pytest.raises(ValueError):
        model.ber_estimate(rectangle(), [-0.01, 0.0, 0.01], STEP)
    with pytest.raises(ValueError):
        model.ber_estimate(rectangle(), [0.01, 0.01], STEP)
    with pytest.raises(ValueError):
        model.ber_estimate(rectangle(), [-0.01, 0.01], STEP, noise_rms=0)
    bad = rectangle()
    bad[3] = np.inf
    with pytest.raises(ValueError):
        model.ber_estimate(bad, [-0.01, 0.01], STEP)


# WAVEFORM FILE

def write_wave(path, rows, header="time nrz_far pam_far"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def test_read_wave_known_file(tmp_path):
    path = write_wave(tmp_path / "wave.txt", [(1e-9, 0.1, -0.2), (1.01e-9, 0.2, -0.1), (1.02e-9, 0.3, 0.0)])
    time, nrz, pam = model.read_wave(path)
    assert np.allclose(time, [1e-9, 1.01e-9, 1.02e-9])
    assert np.allclose(nrz, [0.1, 0.2, 0.3])
    assert np.allclose(pam, [-0.2, -0.1, 0.0])


@pytest.mark.parametrize("rows, header", [
    ([(1e-9, 0.1, -0.2), (1.01e-9, "x", -0.1)], "time nrz_far pam_far"),
    ([(1e-9, 0.1, -0.2), (1.01e-9, "nan", -0.1)], "time nrz_far pam_far"),
    ([(1e-9, 0.1, -0.2), (1.01e-9, 0.1)], "time nrz_far pam_far"),
    ([(1e-9, 0.1, -0.2)], "time nrz_far pam_far"),
    ([(1e-9, 0.1, -0.2), (1e-9, 0.1, -0.2)], "time nrz_far pam_far"),
    ([(1e-9, 0.1, -0.2), (1.01e-9, 0.1, -0.2)], "time pam_far nrz_far"),
])
def test_read_wave_garbled_fails(tmp_path, rows, header):
    path = write_wave(tmp_path / "wave.txt", rows, header)
    with pytest.raises(model.ModelError):
        model.read_wave(path)


def test_read_wave_missing_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_wave(tmp_path / "none.txt")


def test_read_figures():
    text = "calibration_words = 372\nnoise line\nzq_status = 1\nname = word\n"
    assert model.read_figures(text) == {"calibration_words": 372.0, "zq_status": 1.0}


# EYES OF A KNOWN FAR END

def far_end(nrz_levels, pam_levels, offset):
    count = model.COMPARED + 8
    nrz_symbols = np.resize(prbs.prbs7_bits(127), count)
    pam_symbols = np.resize(prbs.prbs7_pam4_levels(127), count)
    per_ui = 50
    time = offset + np.arange(count * per_ui) * model.UI / per_ui
    nrz = np.repeat(np.where(nrz_symbols == 1, nrz_levels[1], nrz_levels[0]), per_ui)
    pam = np.repeat(np.select([pam_symbols == level for level in (-3, -1, 1, 3)], pam_levels), per_ui)
    return time, nrz, pam


@pytest.mark.parametrize("offset", [0.0, 3e-12, 250e-12])
def test_far_end_figures_known_eyes(offset):
    time, nrz, pam = far_end([-0.3, 0.3], [-0.3, -0.1, 0.1, 0.3], offset)
    figures = model.far_end_figures(time, nrz, pam, time[0] + 2 * model.UI)
    assert figures["model_nrz_eye_height_mv"] == pytest.approx(600, abs=1)
    assert figures["model_pam4_eye_height_mv"] == pytest.approx(200, abs=1)
    assert figures["model_rlm"] == pytest.approx(1.0, abs=1e-3)
    assert figures["model_bit_errors"] == 0


@pytest.mark.parametrize("inner", [0.12, 0.08])
def test_far_end_figures_rlm_with_inner_levels_moved(inner):
    time, nrz, pam = far_end([-0.3, 0.3], [-0.3, -inner, inner, 0.3], 0.0)
    figures = model.far_end_figures(time, nrz, pam, time[0] + 2 * model.UI)
    assert figures["model_rlm"] == pytest.approx(0.8, abs=1e-3)
    assert figures["model_pam4_eye_height_mv"] == pytest.approx(1e3 * min(2 * inner, 0.3 - inner), abs=1)


def test_far_end_figures_reject_a_stream_that_is_not_prbs7():
    time, nrz, pam = far_end([-0.3, 0.3], [-0.3, -0.1, 0.1, 0.3], 0.0)
    with pytest.raises(model.ModelError):
        model.far_end_figures(time, -nrz[::-1].copy(), pam, time[0] + 2 * model.UI)


# PARAMETER FILE

def test_parameter_file_holds_every_key_the_model_reads(tmp_path):
    table = np.zeros((model.TAPS, model.STEPS))
    table[model.PRE_CURSOR_UI] = 1.0
    parameters = model.nominal_parameters(table)
    model.write_parameters(tmp_path / "params.txt", parameters)
    lines = (tmp_path / "params.txt").read_text().splitlines()
    keys = {line.split()[0] for line in lines}
    assert keys == {"vdd", "channel_series", "steps", "taps", "sample_step", "zq_low_amp", "zq_high_amp",
                    "zq_short_amp", "comparator_offset", "rail_dc", "rail_ohm", "rail_tau", "rail_loop_tau", "leg",
                    "pulse"}
    assert len(lines) == 9 + 12 + 6 * 16 + 2 * model.TAPS * model.STEPS
    assert all(len(line.split()) == 4 for line in lines)
    # one table for each lane
    assert {line.split()[2] for line in lines if line.startswith("pulse ")} == {"0", "1"}
    # nominal legs: 50 ohm at code 7, falling with code
    legs = [float(line.split()[3]) for line in lines if line.startswith("leg 0 ")]
    assert legs[7] == pytest.approx(50.0)
    assert all(a > b for a, b in zip(legs, legs[1:]))


def test_parameter_file_indexes_transition_charges_by_gray_symbols(tmp_path):
    table = np.zeros((model.TAPS, model.STEPS))
    table[model.PRE_CURSOR_UI] = 1.0
    parameters = model.nominal_parameters(table)
    pam_charges = {(first, second): 0.0 for first in (-3, -1, 1, 3) for second in (-3, -1, 1, 3) if first != second}
    pam_charges[-3, 3] = 7e-13
    pam_charges[3, -3] = -2e-13
    parameters.charges = {rail: (pam_charges, {0: 1e-13, 1: 3e-13}) for rail in model.RAILS}
    model.write_parameters(tmp_path / "params.txt", parameters)
    lines = [line.split() for line in (tmp_path / "params.txt").read_text().splitlines()]
    charges = {(int(words[1]), int(words[2])): float(words[3]) for words in lines if words[0] == "transition_charge"}
    assert len(charges) == 3 * 12
    # -3 is {msb, lsb} 00 and +3 is 10
    assert charges[2, 0 * 4 + 2] == pytest.approx(7e-13)
    assert charges[2, 2 * 4 + 0] == pytest.approx(-2e-13)
    edges = {(int(words[1]), int(words[2])): float(words[3]) for words in lines if words[0] == "nrz_charge"}
    assert edges[0, 1] == pytest.approx(3e-13) and edges[0, 0] == pytest.approx(1e-13)


def test_parameter_file_needs_a_pulse_for_each_lane(tmp_path):
    table = np.zeros((model.TAPS, model.STEPS))
    parameters = model.nominal_parameters(table)
    parameters.pulse = table
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "params.txt", parameters)


def test_parameter_file_carries_the_calibration_constants_given(tmp_path):
    table = np.zeros((model.TAPS, model.STEPS))
    table[model.PRE_CURSOR_UI] = 1.0
    parameters = model.nominal_parameters(table)
    model.write_parameters(tmp_path / "nominal.txt", parameters)
    words = {line.split()[0]: float(line.split()[3]) for line in (tmp_path / "nominal.txt").read_text().splitlines()}
    assert words["zq_low_amp"] == pytest.approx(0.85 * 1.125e-3)
    assert words["zq_high_amp"] == pytest.approx(1.15 * 1.125e-3)
    assert words["zq_short_amp"] == pytest.approx(5e-3)
    assert words["comparator_offset"] == pytest.approx(3e-3)

    parameters.zq_low_amp, parameters.zq_high_amp, parameters.zq_short_amp = 0.96e-3, 1.33e-3, 5.49e-3
    parameters.comparator_offset = -0.4e-3
    model.write_parameters(tmp_path / "measured.txt", parameters)
    words = {line.split()[0]: float(line.split()[3]) for line in (tmp_path / "measured.txt").read_text().splitlines()}
    assert (words["zq_low_amp"], words["zq_high_amp"]) == pytest.approx((0.96e-3, 1.33e-3))
    assert (words["zq_short_amp"], words["comparator_offset"]) == pytest.approx((5.49e-3, -0.4e-3))
    assert model.calibration_figures(parameters) == pytest.approx(
        {"model_cmp_offset_mv": -0.4, "model_zq_low_ma": 0.96, "model_zq_high_ma": 1.33, "model_zq_short_ma": 5.49})

    for name in ("zq_low_amp", "comparator_offset"):
        setattr(parameters, name, None)
        with pytest.raises(model.ModelError):
            model.write_parameters(tmp_path / "missing.txt", parameters)
        setattr(parameters, name, float("nan"))
        with pytest.raises(model.ModelError):
            model.write_parameters(tmp_path / "missing.txt", parameters)
        setattr(parameters, name, 1e-3)


# CALIBRATION RESULT
def test_calibration_with_done_alone_passes():
    model.check_calibration(1, 0)
    model.check_calibration(1.0, 0.0)


@pytest.mark.parametrize("status, named", [(3, "busy"), (5, "ref_low"), (9, "ref_high"), (17, "timeout"),
                                           (0, "done missing"), (4, "ref_low"), (2, "busy"), (16, "timeout")])
def test_calibration_with_a_flag_or_without_done_fails(status, named):
    with pytest.raises(model.ModelError) as error:
        model.check_calibration(status, 0)
    assert f"zq_status = {status} " in str(error.value) and named in str(error.value)
    assert "zq_end = 0 " in str(error.value)


@pytest.mark.parametrize("bit", range(6))
def test_calibration_with_a_search_at_a_code_end_fails(bit):
    with pytest.raises(model.ModelError) as error:
        model.check_calibration(1, 1 << bit)
    assert f"zq_end = {1 << bit} ({model.LEG_ORDER[bit]})" in str(error.value)
    assert "zq_status = 1 (done alone)" in str(error.value)


def test_calibration_flags_are_counted():
    assert model.calibration_flags(1, 0) == ([], [])
    assert model.calibration_flags(0, 0) == (["done missing"], [])
    assert model.calibration_flags(1 | 4 | 16, 0b100001) == (["ref_low", "timeout"], ["nrz_up", "lsd_snk"])
    with pytest.raises(model.CalibrationError) as error:
        model.check_calibration(1 | 16, 0b10)
    assert error.value.flags == 2 and error.value.status == 17 and error.value.end == 2


def test_calibration_status_that_is_no_register_value_fails():
    for status, end in ((1.5, 0), (1, float("nan")), (-1, 0), (1, -2), (float("inf"), 0), (32, 0), (1, 64)):
        with pytest.raises(model.ModelError):
            model.check_calibration(status, end)


# THE MODEL ITSELF
# A pulse that is one whole UI of height 1 puts each symbol's DC level at the far end, so the eyes are known.

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    table = np.zeros((model.TAPS, model.STEPS))
    table[model.PRE_CURSOR_UI] = 1.0
    parameters = model.nominal_parameters(table)
    model.write_parameters(folder / "model_params.txt", parameters)
    binary = model.compile_model(folder, "tb_model", ["model/tb_model.sv"])
    figures = model.run_model(folder, binary, ["wave"])
    return folder, binary, parameters, figures


def test_model_calibrates_to_the_50_ohm_code(model_run):
    _, _, _, figures = model_run
    assert figures["zq_status"] == 1
    assert figures["zq_end"] == 0
    assert figures["assertion_failures"] == 0
    for leg in model.LEG_ORDER:
        assert figures[f"code_{leg}"] == 7


def test_model_far_end_carries_the_dc_levels(model_run):
    folder, _, parameters, _ = model_run
    time, nrz, pam = model.read_wave(folder / "model_wave.txt")
    figures = model.far_end_figures(time, nrz, pam, model.lane_window_start(time, pam))
    nrz_levels, pam_levels = model.dc_levels(parameters, {leg: 7 for leg in model.LEG_ORDER})
    assert figures["model_nrz_eye_height_mv"] == pytest.approx(2e3 * nrz_levels[1], abs=0.5)
    smallest = min(2 * pam_levels[2], pam_levels[3] - pam_levels[2])
    assert figures["model_pam4_eye_height_mv"] == pytest.approx(1e3 * smallest, abs=0.5)
    assert figures["model_bit_errors"] == 0


def test_model_with_a_flagged_reference_fails_the_calibration(model_run):
    folder, binary, parameters, _ = model_run
    flagged = model.Parameters(**vars(parameters))
    flagged.zq_low_amp = 1.2e-3  # above the 1.125 mA of the bench's 200 ohm
    model.write_parameters(folder / "flagged.txt", flagged)
    figures = model.run_model(folder, binary, ["params=flagged.txt"])
    with pytest.raises(model.ModelError, match="ref_low"):
        model.check_calibration(figures["zq_status"], figures["zq_end"])


def test_model_fails_on_a_garbled_parameter_file(model_run):
    folder, binary, _, _ = model_run
    (folder / "garbled.txt").write_text("vdd 0 0 1.8\nleg seven 0 50\n")
    with pytest.raises(model.ModelError):
        model.run_model(folder, binary, ["params=garbled.txt"])
    with pytest.raises(model.ModelError):
        model.run_model(folder, binary, ["params=missing.txt"])


# CALIBRATION TRACE

def test_read_trace_known_and_garbled(tmp_path):
    from mobstak import training

    path = tmp_path / "trace.txt"
    path.write_text("time sel code swap out\n1e-6 6 8 0 0\n1.1e-6 0 8 1 1\n")
    rows = training.read_trace(path)
    assert rows.shape == (2, 5)
    assert list(rows[1, 1:]) == [0, 8, 1, 1]
    path.write_text("time sel code swap out\n1e-6 6 8 zero 0\n")
    with pytest.raises(model.ModelError):
        training.read_trace(path)
    path.write_text("time sel code out\n1e-6 6 8 0\n")
    with pytest.raises(model.ModelError):
        training.read_trace(path)
    with pytest.raises(model.ModelError):
        training.read_trace(tmp_path / "none.txt")


# STACK SYMBOL CURRENTS

def test_stack_symbol_loads_convert_units_and_keys():
    seen = {}

    def symbol_currents(env, codes):
        seen.update(codes)
        return {symbol: {"vm_ma": 1.5 + index, "vr1_ma": 1.4, "vr2_ma": 1.3, "vdd_ma": 6.0, "level_mv": 0.0}
                for index, symbol in enumerate(["+3", "+1", "-1", "-3"])}

    loads = model.stack_symbol_loads({}, symbol_currents)({leg: 9 for leg in model.LEG_ORDER})
    assert seen == {"zu": 9, "zd": 9, "hu": 9, "hd": 9, "ls": 9, "lk": 9}
    assert loads["+3"] == pytest.approx((1.5e-3, 1.4e-3, 1.3e-3))
    assert loads["-3"] == pytest.approx((4.5e-3, 1.4e-3, 1.3e-3))


def test_droop_of_the_source_and_sink_rails_closes_only_the_pam4_eye(model_run, tmp_path):
    folder, binary, parameters, _ = model_run
    drooping = model.Parameters(**{**parameters.__dict__, "rail_ohm": (2.0, 50.0, 50.0), "rail_tau": (1e-9, 2e-9, 2e-9)})
    # VR1 and VR2 carry 1 mA more on outer symbols than on inner ones, VM the same on all four
    drooping.symbol_loads = {"-3": (1.5e-3, 2e-3, 2e-3), "+3": (1.5e-3, 2e-3, 2e-3),
                             "-1": (1.5e-3, 1e-3, 1e-3), "+1": (1.5e-3, 1e-3, 1e-3)}
    model.write_parameters(tmp_path / "model_params.txt", drooping)
    figures = model.run_model(tmp_path, binary, ["wave"])
    assert figures["assertion_failures"] == 0
    time, nrz, pam = model.read_wave(tmp_path / "model_wave.txt")
    droop = model.far_end_figures(time, nrz, pam, model.lane_window_start(time, pam), model.LANE_COMPARED)

    time, nrz, pam = model.read_wave(folder / "model_wave.txt")
    flat = model.far_end_figures(time, nrz, pam, model.lane_window_start(time, pam), model.LANE_COMPARED)
    assert droop["model_nrz_eye_height_mv"] == pytest.approx(flat["model_nrz_eye_height_mv"], abs=0.5)
    # VR1 - VR2 moves by up to 50 mV, about 24 mV on each inner level at the far end, so the middle eye
    # closes by up to 49 mV
    assert 5 < flat["model_pam4_eye_height_mv"] - droop["model_pam4_eye_height_mv"] < 49


# REGULATOR LOOP RECOVERY
# With the decoupling pole far below a UI, the rails reach their targets within the UI after a load, so the
# inner levels are known. A loop slower than the run still holds the park load of the outer symbols, 1 mA above
# the inner load, so after an inner symbol VR1 rises and VR2 falls by 50 ohm times that.

def inner_level_means(tmp_path, binary, parameters, loop_tau):
    looped = model.Parameters(**{**parameters.__dict__, "rail_ohm": (2.0, 50.0, 50.0), "rail_tau": (1e-9, 1e-13, 1e-13),
                                 "rail_loop_tau": (100e-9, loop_tau, loop_tau)})
    looped.symbol_loads = {"-3": (1.5e-3, 2e-3, 2e-3), "+3": (1.5e-3, 2e-3, 2e-3),
                           "-1": (1.5e-3, 1e-3, 1e-3), "+1": (1.5e-3, 1e-3, 1e-3)}
    model.write_parameters(tmp_path / "model_params.txt", looped)
    figures = model.run_model(tmp_path, binary, ["wave"])
    assert figures["assertion_failures"] == 0
    time, _, pam = model.read_wave(tmp_path / "model_wave.txt")
    start = model.lane_window_start(time, pam)
    reference = prbs.prbs7_pam4_levels(127)
    result = measure.compare_bits(time, pam, model.UI, start, model.LANE_COMPARED, reference, 4)
    sent = np.roll(reference, -result.latency)[:model.LANE_COMPARED]
    means = measure.level_means(time, pam, model.UI, start, sent, 4, 0.5)
    after_inner = np.abs(np.roll(reference, 1 - result.latency)[:model.LANE_COMPARED]) == 1
    shares = [np.mean(after_inner[sent == level]) for level in (-1, 1)]
    return means[1], means[2], shares


def test_a_slow_loop_keeps_the_park_load_and_a_fast_one_follows(model_run, tmp_path):
    _, binary, parameters, _ = model_run
    _, pam_levels = model.dc_levels(parameters, {leg: 7 for leg in model.LEG_ORDER})
    legs = parameters.legs
    share = 100 / (legs["lsd_src", 7] + legs["lsd_snk", 7] + parameters.channel_series + 100)
    low, high, (low_share, high_share) = inner_level_means(tmp_path, binary, parameters, 1.0)
    assert 0.2 < low_share < 0.8 and 0.2 < high_share < 0.8
    assert high == pytest.approx(pam_levels[2] + 2 * 50 * 1e-3 * share * high_share, abs=0.5e-3)
    assert low == pytest.approx(pam_levels[1] - 2 * 50 * 1e-3 * share * low_share, abs=0.5e-3)
    low, high, _ = inner_level_means(tmp_path, binary, parameters, 2e-13)
    assert (low, high) == pytest.approx((pam_levels[1], pam_levels[2]), abs=0.5e-3)


# TRANSITION CHARGE
# A transition's charge is a load for one UI, and the levels of a symbol take the rails as the UI before left
# them, so with the decoupling pole far below a UI and a loop slower than the run the charge of a transition
# into +1 moves the next symbol's inner level by twice 50 ohm times the charge over a UI, and no other.

def test_charge_of_a_transition_moves_the_next_symbol_only(model_run, tmp_path):
    _, binary, parameters, _ = model_run
    charged = model.Parameters(**{**parameters.__dict__, "rail_ohm": (2.0, 50.0, 50.0),
                                  "rail_tau": (1e-9, 1e-13, 1e-13), "rail_loop_tau": (100e-9, 1.0, 1.0)})
    charged.symbol_loads = {symbol: (1.5e-3, 1.5e-3, 1.5e-3) for symbol in ("-3", "-1", "+1", "+3")}
    pam_charges = {(first, second): 0.0 for first in (-3, -1, 1, 3) for second in (-3, -1, 1, 3) if first != second}
    for first in (-3, -1, 3):
        pam_charges[first, 1] = 0.25e-12  # 0.5 mA over a UI
    charged.charges = {rail: (pam_charges, {0: 0.0, 1: 0.0}) for rail in model.RAILS}
    model.write_parameters(tmp_path / "model_params.txt", charged)
    assert model.run_model(tmp_path, binary, ["wave"])["assertion_failures"] == 0
    time, _, pam = model.read_wave(tmp_path / "model_wave.txt")
    start = model.lane_window_start(time, pam)
    reference = prbs.prbs7_pam4_levels(127)
    latency = measure.compare_bits(time, pam, model.UI, start, model.LANE_COMPARED, reference, 4).latency
    sent = np.roll(reference, -latency)[:model.LANE_COMPARED]
    before = np.roll(reference, 1 - latency)[:model.LANE_COMPARED]
    second_before = np.roll(reference, 2 - latency)[:model.LANE_COMPARED]
    hit = (before == 1) & (second_before != 1)
    samples = np.interp(start + (np.arange(model.LANE_COMPARED) + 0.5) * model.UI, time, pam)

    legs = parameters.legs
    share = 100 / (legs["lsd_src", 7] + legs["lsd_snk", 7] + parameters.channel_series + 100)
    _, pam_levels = model.dc_levels(parameters, {leg: 7 for leg in model.LEG_ORDER})
    drop = 2 * 50 * 0.5e-3 * share
    for level, index in ((1, 2), (-1, 1)):
        assert np.any(hit & (sent == level)) and np.any(~hit & (sent == level))
        assert samples[hit & (sent == level)] == pytest.approx(pam_levels[index] * (1 - drop / pam_levels[2]), abs=0.5e-3)
        assert samples[~hit & (sent == level)] == pytest.approx(pam_levels[index], abs=0.5e-3)
    assert samples[sent == 3] == pytest.approx(pam_levels[3], abs=0.5e-3)


def test_model_refuses_a_loop_faster_than_its_decoupling(model_run, tmp_path):
    _, binary, parameters, _ = model_run
    wrong = model.Parameters(**{**parameters.__dict__, "rail_loop_tau": (100e-9, 0.5e-9, 100e-9)})
    model.write_parameters(tmp_path / "model_params.txt", wrong)
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, binary, ["wave"])


# LANE WINDOW

def far_end_from_reset(reset_ui, scale=0.3):
    per_ui = 50
    symbols = np.concatenate([np.full(reset_ui, -3), np.resize(prbs.prbs7_pam4_levels(127), 300)])
    time = 1e-6 + np.arange(len(symbols) * per_ui) * model.UI / per_ui
    return time, np.repeat(symbols * scale / 3, per_ui)


@pytest.mark.parametrize("reset_ui", [5, 40])
@pytest.mark.parametrize("first_index", [0, 5, 120])
def test_lane_window_starts_on_the_named_prbs_symbol(reset_ui, first_index):
    time, pam = far_end_from_reset(reset_ui)
    expected = time[0] + (reset_ui + first_index) * model.UI
    assert model.lane_window_start(time, pam, first_index) == pytest.approx(expected)
    # the levels' scale does not move it
    assert model.lane_window_start(time, 2 * pam, first_index) == pytest.approx(expected)


def test_lane_window_needs_a_reset_start_prbs7_and_a_valid_index():
    time, pam = far_end_from_reset(5)
    with pytest.raises(model.ModelError):
        model.lane_window_start(time, np.full(len(time), -0.3))
    with pytest.raises(model.ModelError):
        model.lane_window_start(time, np.concatenate([[0.0], pam[1:]]))
    with pytest.raises(model.ModelError):
        model.lane_window_start(time, pam[:-1])
    with pytest.raises(model.ModelError):
        model.lane_window_start(time, np.where(time > time[100], np.nan, pam))
    with pytest.raises(model.ModelError):
        model.lane_window_start(time, -pam)
    with pytest.raises(model.ModelError):
        model.lane_window_start(time, pam, 127)


def test_lane_figures_read_the_window_from_the_waveform_file(tmp_path):
    time, pam = far_end_from_reset(40)
    bits = np.concatenate([np.zeros(40), np.resize(prbs.prbs7_bits(127), 600)])[:len(pam) // 50]
    nrz = np.repeat(np.where(bits == 1, 0.3, -0.3), 50)
    rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(time, nrz, pam))
    (tmp_path / "model_wave.txt").write_text("time nrz_far pam_far\n" + rows + "\n")
    figures = model.lane_figures(tmp_path, 5)
    assert figures["model_pam4_eye_height_mv"] == pytest.approx(200, abs=0.5)
    assert figures["model_nrz_eye_height_mv"] == pytest.approx(600, abs=0.5)
    assert figures["model_bit_errors"] == 0
    with pytest.raises(model.ModelError):
        model.lane_figures(tmp_path / "missing", 5)
