import pytest

from mobstak import channel

NRZ_LEVELS = [-450, 450]
PAM4_LEVELS = [-450, -150, 150, 450]

# Cursor 0.85 and |ISI| summing to 0.15, so the NRZ eye is 900 * (0.85 - 0.15) = 630 mV
# and the PAM4 eye is 300 * 0.85 - 900 * 0.15 = 120 mV.
HAND_PULSE = [0.02, 0.85, 0.08, -0.03, 0.02]


def test_nrz_eye_of_hand_pulse():
    assert channel.peak_distortion_eye(NRZ_LEVELS, HAND_PULSE) == pytest.approx(630.0, abs=1e-9)


def test_pam4_eye_of_hand_pulse():
    assert channel.peak_distortion_eye(PAM4_LEVELS, HAND_PULSE) == pytest.approx(120.0, abs=1e-9)


def test_best_phase_is_kept():
    # The odd phase is the hand pulse, the even phase would give 900 * 0.5 - 900 * 0.43 = 63 mV.
    pulse = [0.0, 0.02, 0.4, 0.85, 0.5, 0.08, 0.03, -0.03, 0.0, 0.02]
    assert channel.peak_distortion_eye(NRZ_LEVELS, pulse, samples_per_ui=2) == pytest.approx(630.0, abs=1e-9)


def test_closed_eye_is_negative():
    pulse = [0.1, 0.5, 0.3, 0.1]
    assert channel.peak_distortion_eye(PAM4_LEVELS, pulse) == pytest.approx(300 * 0.5 - 900 * 0.5, abs=1e-9)


def test_channel_loss_at_1ghz(tmp_path):
    loss = channel.insertion_loss_db(folder=tmp_path)
    assert 2.85 <= loss <= 3.15


def test_transient_matches_fft(tmp_path):
    response = channel.pulse_response(folder=tmp_path)
    assert response.difference < 0.01
    assert sum(response.samples) == pytest.approx(1.0, abs=1e-3)
