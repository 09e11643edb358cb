"""Edge timing on signals with known answers, and inputs that must fail."""

import numpy as np
import pytest

from model import waves


def square(t, period, duty=0.5, delay=0.0):
    return np.where(((t - delay) % period) < duty * period, 1.0, 0.0)


def test_frequency_of_a_sine_is_its_own():
    t = np.linspace(0, 20e-9, 20001)
    rises = waves.crossings(t, np.sin(2 * np.pi * 2.02e9 * t), 0.0, "rise")
    assert waves.frequency(rises) == pytest.approx(2.02e9, rel=1e-4)


def test_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 10e-9, 100001)
    x = square(t, 2e-9, duty=0.3, delay=0.5e-9)
    rises, falls = waves.crossings(t, x, 0.5, "rise"), waves.crossings(t, x, 0.5, "fall")
    assert rises[0] == pytest.approx(0.5e-9, abs=1e-12)
    assert falls[0] == pytest.approx(0.5e-9 + 0.6e-9, abs=1e-12)


def test_pulses_tell_high_from_low():
    t = np.linspace(0, 10e-9, 100001)
    highs, lows = waves.pulses(t, square(t, 1e-9, duty=0.3, delay=0.1e-9), 0.5)
    assert np.allclose(highs, 0.3e-9, atol=1e-12)
    assert np.allclose(lows, 0.7e-9, atol=1e-12)


def test_interpolation_is_linear_between_points():
    assert waves.crossings([0.0, 1.0], [0.0, 4.0], 1.0, "rise")[0] == pytest.approx(0.25)


def test_read_takes_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    data = waves.read(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][2] == 6


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 x\n 2 3\n",
                                  " time v(a)\n 0 1\n 1 2 3\n 2 3\n", " v(a) time\n 0 1\n 1 2\n 2 3\n",
                                  " time v(a)\n 0 1\n 2 2\n 1 3\n"])
def test_read_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read(path)


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "none.txt")


def test_one_edge_has_no_frequency():
    with pytest.raises(waves.WaveError):
        waves.frequency([1e-9])
