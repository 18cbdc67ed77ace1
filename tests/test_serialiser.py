import numpy as np
import pytest

from mobstak import serialiser


def step(time, crossings, high=1.8, edge=20e-12):
    volts = np.zeros(len(time))
    for index, crossing in enumerate(crossings):
        rising = np.clip((time - crossing) / edge + 0.5, 0, 1)
        volts = volts + (rising if index % 2 == 0 else -rising) * high
    return volts


def grid(offset=0.0):
    return np.linspace(0, 4.2e-9, 4201) + offset


# HOLD
def test_hold_margin():
    for offset in (0.0, 0.37e-12):
        time = grid(offset)
        clock = step(time, np.array([0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0]) * 1e-9)
        first = step(time, np.array([1.2, 3.25]) * 1e-9)
        second = step(time, np.array([2.3, 3.9]) * 1e-9)

        # falling edges at 2 and 3 ns, rising edges at 1.5, 2.5 and 3.5 ns, data at 1.2, 2.3, 3.25 and 3.9 ns
        for data in ([first, second], [second, first]):
            assert serialiser.hold_margin(time, data, clock, "fall", 1e-9, 0.9) == pytest.approx(0.25, abs=1e-9)
            assert serialiser.hold_margin(time, data, clock, "rise", 1e-9, 0.9) == pytest.approx(0.4, abs=1e-9)
        assert serialiser.hold_margin(time, [first, second], clock, "fall", 2e-9, 0.9) == pytest.approx(0.125, abs=1e-9)


def test_hold_margin_bad_input():
    time = grid()
    clock = step(time, np.array([0.5, 1.0, 1.5, 2.0]) * 1e-9)
    data = step(time, np.array([1.2, 1.7]) * 1e-9)
    with pytest.raises(ValueError):
        serialiser.hold_margin(time, [], clock, "fall", 1e-9, 0.9)
    with pytest.raises(ValueError):
        serialiser.hold_margin(time, [np.zeros(len(time))], clock, "fall", 1e-9, 0.9)
    with pytest.raises(ValueError):
        serialiser.hold_margin(time, [data[:-1]], clock, "fall", 1e-9, 0.9)
    with pytest.raises(ValueError):
        serialiser.hold_margin(time, [np.where(time > 2e-9, np.nan, data)], clock, "fall", 1e-9, 0.9)
    with pytest.raises(ValueError):
        serialiser.hold_margin(time, [data], clock, "fall", 0, 0.9)


# SKEW
def test_edge_skew():
    for offset in (0.0, 0.37e-12):
        time = grid(offset)
        lines = [step(time, np.array([1.0, 2.0, 3.0]) * 1e-9),
                 step(time, np.array([1.03, 2.01, 3.0]) * 1e-9),
                 step(time, np.array([1.01, 2.0, 3.05]) * 1e-9)]
        for order in (lines, lines[::-1]):
            assert serialiser.edge_skew(time, order, 0.9, "rise", 200e-12) == pytest.approx(50e-12, abs=1e-15)
            assert serialiser.edge_skew(time, order, 0.9, "fall", 200e-12) == pytest.approx(10e-12, abs=1e-15)
            assert serialiser.edge_skew(time, order, 0.9, None, 200e-12) == pytest.approx(50e-12, abs=1e-15)


def test_edge_skew_bad_input():
    time = grid()
    with pytest.raises(ValueError):
        serialiser.edge_skew(time, [np.zeros(len(time))], 0.9, "rise", 200e-12)
    with pytest.raises(ValueError):
        serialiser.edge_skew(time, [step(time, [1e-9])[:-1]], 0.9, "rise", 200e-12)


# DUTY CYCLE
def test_duty_cycle():
    for offset in (0.0, 0.37e-12):
        time = grid(offset)
        edges = np.array([0.2, 0.6, 1.2, 1.6, 2.2, 2.6, 3.2, 3.6]) * 1e-9
        assert serialiser.duty_cycle(time, step(time, edges), 0.9) == pytest.approx(0.4, abs=1e-9)
        assert serialiser.duty_cycle(time, 1.8 - step(time, edges), 0.9) == pytest.approx(0.6, abs=1e-9)


def test_duty_cycle_bad_input():
    time = grid()
    with pytest.raises(ValueError):
        serialiser.duty_cycle(time, step(time, [1e-9, 2e-9]), 0.9)
    with pytest.raises(ValueError):
        serialiser.duty_cycle(time, np.full(len(time), np.inf), 0.9)


# DECK
def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if not line.startswith("*")]


def test_deck_instances_match_their_subcircuits():
    ports = {}
    for level in serialiser.SPICE_LEVELS:
        for words in joined_lines((serialiser.ROOT / level).read_text()):
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = len(words) - 2
    env = {"name": "tt", "process": "tt", "vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"}
    instances = [words for words in joined_lines(serialiser.serialiser_deck(env))
                 if words and words[0].startswith("x") and words[-1] in ports]
    assert {words[-1] for words in instances} >= {"clocks", "ser_nrz", "ser_pam", "driver"}
    for words in instances:
        assert len(words) - 2 == ports[words[-1]], words[0]
