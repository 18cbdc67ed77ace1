import numpy as np
import pytest

from mobstak import driver_pulse
from mobstak.driver_pulse import FitError, fit_pulse, superpose, transition_charges

STEP = 1e-12
UI = 500e-12
PER_UI = 500
PERIOD = 100 * PER_UI  # 50 ns, as the channel's pulse


def base_pulse():
    """Periodic pulse of a lossy channel: a rounded step 600 ps after the symbol starts with a slow tail, less
    the same step one UI later, so that a level held gives that level at every instant."""
    time = np.arange(PERIOD) * STEP

    def step(delay):
        late = np.clip(time - delay, 0, None)
        return 0.5 * (1 + np.tanh((time - delay) / 60e-12)) * (1 - 0.05 * np.exp(-late / 2e-9))
    return step(600e-12) - step(1100e-12)


def driven(pulse, levels, start=1e-9, stop_ui=None, offset=0.0):
    """Far end of levels through pulse, sampled every 3 ps from offset."""
    count = int((start + (stop_ui or len(levels)) * UI) / STEP)
    fine = superpose(pulse, levels, start, UI, STEP, count)
    time = np.arange(offset, (count - 1) * STEP, 3e-12)
    return time, np.interp(time, np.arange(count) * STEP, fine)


def levels_of(count=60, seed=3):
    symbols = np.random.default_rng(seed).choice([-0.45, -0.15, 0.15, 0.45], count)
    symbols[:4] = -0.45
    return symbols


# SUPERPOSITION

def test_superpose_of_a_held_level_is_that_level():
    pulse = base_pulse()
    held = superpose(pulse, np.full(10, 0.3), 1e-9, UI, STEP, 8000)
    assert np.allclose(held, 0.3, atol=1e-9)


def test_superpose_rejects_more_symbols_than_a_period():
    with pytest.raises(FitError):
        superpose(base_pulse(), np.ones(101), 0.0, UI, STEP, 100)


# PULSE FIT

def test_fit_finds_the_delay_and_the_slower_edge_of_the_driver():
    base = base_pulse()
    # a slower driver edge: part of the cursor moves into the next UI, which adds nothing over a UI's shifts
    index = np.arange(PERIOD)
    bump = np.exp(-0.5 * ((index - 230 - 850) / 80.0) ** 2)
    true = np.roll(base, 230) + 0.06 * (np.roll(bump, PER_UI) - bump)
    levels = levels_of()
    time, far = driven(true, levels)
    pulse, rms, lag = fit_pulse(time, far, levels, base)
    assert lag == pytest.approx(230e-12, abs=20e-12)
    assert rms < 1e-3  # the far end is sampled every 3 ps and interpolated
    assert np.max(np.abs(pulse - true)) < 5e-3
    # the cursor of the fitted pulse, not the base's
    assert pulse.max() == pytest.approx(true.max(), abs=5e-3)
    assert pulse.max() < base.max() - 0.02


def test_fit_finds_a_pure_delay_exactly():
    base = base_pulse()
    levels = levels_of(seed=11)
    pulse, rms, lag = fit_pulse(*driven(np.roll(base, 317), levels), levels, base)
    assert lag == pytest.approx(317e-12, abs=1e-12)
    assert np.max(np.abs(pulse - np.roll(base, 317))) < 2e-3


def test_fit_of_a_lane_that_is_the_base_keeps_the_base():
    base = base_pulse()
    levels = levels_of()
    time, far = driven(base, levels)
    pulse, rms, lag = fit_pulse(time, far, levels, base)
    assert lag == pytest.approx(0.0, abs=1e-12)
    assert np.max(np.abs(pulse - base)) < 2e-3


@pytest.mark.parametrize("offset", [0.0, 1e-12, 2e-12])
def test_fit_does_not_depend_on_where_the_samples_sit(offset):
    base = base_pulse()
    true = np.roll(base, 150)
    levels = levels_of(seed=5)
    reference = fit_pulse(*driven(true, levels), levels, base)[0]
    time, far = driven(true, levels, offset=offset)
    pulse = fit_pulse(time, far, levels, base)[0]
    assert np.max(np.abs(pulse - reference)) < 3e-3


def test_fit_keeps_the_dc_step():
    base = base_pulse()
    true = np.roll(base, 100) * 1.0
    true[100 + 600:100 + 1100] *= 0.9
    true[100 + 1100:100 + 1600] += 0.1 * base[100 + 600 - 100:100 + 1100 - 100].mean()
    levels = levels_of(seed=7)
    pulse = fit_pulse(*driven(true, levels), levels, base)[0]
    assert pulse.sum() / PER_UI == pytest.approx(base.sum() / PER_UI, rel=1e-9)


def test_fit_rejects_bad_input():
    base = base_pulse()
    levels = levels_of()
    time, far = driven(base, levels)
    garbled = far.copy()
    garbled[100] = np.nan
    with pytest.raises(FitError):
        fit_pulse(time, garbled, levels, base)
    with pytest.raises(FitError):
        fit_pulse(time[::-1], far, levels, base)
    with pytest.raises(FitError):
        fit_pulse(time, far[:-1], levels, base)
    with pytest.raises(FitError):
        fit_pulse(time, far, levels[:10], base)
    with pytest.raises(FitError):
        fit_pulse(time, far, levels, np.zeros(PERIOD))
    with pytest.raises(FitError):
        fit_pulse(time + 2e-9, far, levels, base)


# TRANSITION CHARGES

def lane_patterns():
    return driver_pulse.patterns()


def load_with_charges(nrz, pam, dc, charges, nrz_charges, delay=150e-12, start=1e-9):
    """Load current on a 1 ps grid: a DC load per PAM4 symbol and each transition's charge as a 40 ps bump."""
    time = np.arange(0, start + (len(pam) + 1) * UI, STEP)
    load = np.zeros(len(time))
    bump = np.exp(-0.5 * ((np.arange(-200, 201) * STEP) / 20e-12) ** 2)
    bump /= bump.sum() * STEP
    for k in range(len(pam)):
        window = (time >= start + k * UI + delay) & (time < start + (k + 1) * UI + delay)
        load[window] = dc[pam[k]]
        if k == 0:
            load[time < start + delay] = dc[pam[0]]
        centre = int(round((start + k * UI + delay + 120e-12) / STEP))
        charge = 0.0
        if k and pam[k] != pam[k - 1]:
            charge += charges[pam[k - 1], pam[k]]
        if k and nrz[k] != nrz[k - 1]:
            charge += nrz_charges[nrz[k]]
        load[centre - 200:centre + 201] += charge * bump
    return time, load


def charge_set():
    values = np.linspace(-0.4e-12, 0.9e-12, len(driver_pulse.PAM4_TRANSITIONS))
    return dict(zip(driver_pulse.PAM4_TRANSITIONS, values))


def test_charges_of_every_transition_come_back():
    nrz, pam = lane_patterns()
    dc = {-3: 1.47e-3, -1: 1.52e-3, 1: 1.41e-3, 3: 1.50e-3}
    charges = charge_set()
    time, load = load_with_charges(nrz, pam, dc, charges, {0: -0.3e-12, 1: 0.6e-12})
    pam_charges, nrz_charges, rms = transition_charges(time, load, nrz, pam, 150e-12)
    for transition, charge in charges.items():
        assert pam_charges[transition] == pytest.approx(charge, abs=5e-16)
    assert nrz_charges[0] == pytest.approx(-0.3e-12, abs=5e-16)
    assert nrz_charges[1] == pytest.approx(0.6e-12, abs=5e-16)
    assert rms < 1e-7


def test_charges_keep_the_direction_of_each_transition():
    nrz, pam = lane_patterns()
    dc = {symbol: 1.5e-3 for symbol in (-3, -1, 1, 3)}
    charges = {transition: 0.0 for transition in driver_pulse.PAM4_TRANSITIONS}
    charges[-3, 3] = 0.8e-12
    time, load = load_with_charges(nrz, pam, dc, charges, {0: 0.0, 1: 0.0})
    pam_charges, _, _ = transition_charges(time, load, nrz, pam, 150e-12)
    assert pam_charges[-3, 3] == pytest.approx(0.8e-12, abs=5e-16)
    assert pam_charges[3, -3] == pytest.approx(0.0, abs=5e-16)


def test_charges_reject_bad_input():
    nrz, pam = lane_patterns()
    dc = {symbol: 1.5e-3 for symbol in (-3, -1, 1, 3)}
    time, load = load_with_charges(nrz, pam, dc, charge_set(), {0: 0.0, 1: 0.0})
    garbled = load.copy()
    garbled[50] = np.inf
    with pytest.raises(FitError):
        transition_charges(time, garbled, nrz, pam, 150e-12)
    with pytest.raises(FitError):
        transition_charges(time, load, nrz[:-1], pam, 150e-12)
    with pytest.raises(FitError):
        transition_charges(time, load, nrz, np.where(pam == 1, 2, pam), 150e-12)
    with pytest.raises(FitError):
        transition_charges(time, load, nrz, pam, 600e-12)
    # a pattern without the -1 to +1 transition cannot give its charge
    short = pam.copy()
    while np.any((short[:-1] == -1) & (short[1:] == 1)):
        short[1:][(short[:-1] == -1) & (short[1:] == 1)] = -1
    with pytest.raises(FitError):
        transition_charges(time, load, nrz, short, 150e-12)


def test_patterns_hold_every_transition_and_level():
    nrz, pam = driver_pulse.patterns()
    assert len(nrz) == len(pam)
    pairs = set(zip(pam[:-1], pam[1:]))
    assert set(driver_pulse.PAM4_TRANSITIONS) <= pairs
    assert {(-1, -1), (1, 1), (3, 3), (-3, -3)} <= pairs
    assert nrz[0] == driver_pulse.NRZ_RESET and pam[0] == driver_pulse.PAM4_RESET


# DECK

def pwl_value(text, time):
    numbers = [float(word) for word in text[text.index("pwl(") + 4:text.rindex(")")].split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


def test_deck_feeds_each_final_cell_its_even_and_odd_symbols_at_the_falling_edge(tmp_path):
    nrz, pam = driver_pulse.patterns()
    env = {"name": "tt", "vdd": 1.8, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    codes = {leg: 7 for leg in driver_pulse.LEG_ORDER}
    text = driver_pulse.deck(env, codes, (0.9, 0.6, 0.3), nrz, pam)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    assert sum(line.endswith(" mux_final") for line in text.splitlines()) == len(driver_pulse.LINES)
    for k in range(len(pam) // 2):
        edge = driver_pulse.START + 2 * k * UI  # falling edge of the final stage's clock
        for line in ("h3", "h1", "s2"):
            assert pwl_value(sources[f"v{line}_d0"], edge) == pytest.approx(1.8 * driver_pulse.PAM4_LINES[pam[2 * k]][line])
            assert pwl_value(sources[f"v{line}_d1"], edge) == pytest.approx(1.8 * driver_pulse.PAM4_LINES[pam[2 * k + 1]][line])
        assert pwl_value(sources["vd_d1"], edge) == pytest.approx(1.8 * nrz[2 * k + 1])
    # the clock falls at the start of every symbol pair
    clock = sources["vckf"].split("pulse(")[1].split()
    assert float(clock[2]) + float(clock[3]) / 2 == pytest.approx(driver_pulse.START)
    assert float(clock[6].rstrip(")")) == pytest.approx(2 * UI)


def test_deck_refuses_an_odd_number_of_symbols(tmp_path):
    nrz, pam = driver_pulse.patterns()
    env = {"name": "tt", "vdd": 1.8, "header": tmp_path / "h", "netlist": tmp_path / "n"}
    with pytest.raises(FitError):
        driver_pulse.deck(env, {leg: 7 for leg in driver_pulse.LEG_ORDER}, (0.9, 0.6, 0.3), nrz[:-1], pam[:-1])
