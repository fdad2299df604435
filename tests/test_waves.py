"""Known answers for meas/waves.py."""
import numpy as np
import pytest

from meas.waves import WaveError, edges, values_before, window_average


def test_average_of_a_pulse_train_on_uneven_steps():
    # 1 mA for 2 ns of every 10 ns, edges of 0.1 ns: average 0.21 mA over whole periods
    t, v = [0.0], [0.0]
    for k in range(5):
        base = 10e-9 * k
        for dt, val in ((1e-9, 0.0), (1.1e-9, 1e-3), (3.0e-9, 1e-3), (3.1e-9, 0.0), (9.3e-9, 0.0)):
            t.append(base + dt)
            v.append(val)
    t.append(50e-9)
    v.append(0.0)
    assert window_average(t, v, 0.0, 50e-9) == pytest.approx(0.2e-3, rel=1e-9)
    # a window cutting a pulse in half takes half of it
    assert window_average(t, v, 2.05e-9, 12.05e-9) == pytest.approx(0.2e-3, rel=1e-6)


def test_average_of_a_ramp_is_its_midpoint_both_ways():
    t = np.linspace(0, 1e-6, 7)
    assert window_average(t, 2 * t / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0)
    assert window_average(t, -2 * t / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(-1.0)


def test_window_outside_the_record_fails():
    with pytest.raises(WaveError):
        window_average([0, 1e-9], [1, 1], 0, 2e-9)
    with pytest.raises(WaveError):
        window_average([0, 1e-9], [1, 1], 0.5e-9, 0.5e-9)


def test_edges_rising_and_falling_are_told_apart():
    t = np.arange(8) * 1e-9
    v = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    assert edges(t, v, 0.6, True) == pytest.approx([1.5e-9, 5.5e-9])
    assert edges(t, v, 0.6, False) == pytest.approx([3.5e-9])


def test_values_before_and_outside():
    t = np.array([0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 3.0])
    assert values_before(t, v, [2e-9, 1.25e-9], 0.5e-9) == pytest.approx([2.0, 0.75])
    with pytest.raises(WaveError):
        values_before(t, v, [0.2e-9], 0.5e-9)


def test_garbled_input_fails():
    with pytest.raises(WaveError):
        window_average([0, 1e-9, 1e-9], [0, 1, 2], 0, 1e-9)
    with pytest.raises(WaveError):
        edges([0, 1e-9], [0, float("nan")], 0.5, True)
    with pytest.raises(WaveError):
        values_before([0, 1e-9], [0, 1, 2], [1e-9], 0)
