import math

import numpy as np
import pytest

from kunline.spiral import Spiral, SpiralError

BAD_NUMBERS = [math.nan, math.inf, -math.inf, None, "2n", True]


# WORKED POINT
def test_two_nanohenry_at_the_stated_quality():
    # R = 2π · 5 GHz · 2 nH / 10 = 2π Ω = 6.2832 Ω, and at 5 GHz X = 2π · 5 GHz · 2 nH = 62.832 Ω.
    spiral = Spiral(2e-9)
    assert spiral.resistance == pytest.approx(6.2832, abs=1e-4)
    assert spiral.impedance(5e9) == pytest.approx(complex(6.2832, 62.832), abs=1e-3)
    assert isinstance(spiral.impedance(5e9), complex)


def test_stated_quality_changes_resistance_only():
    # Q = 20 at 2.5 GHz gives a quarter of the default resistance: 2π · 2.5 GHz · 2 nH / 20 = 1.5708 Ω.
    spiral = Spiral(2e-9, q=20, q_frequency=2.5e9)
    assert spiral.resistance == pytest.approx(1.5708, abs=1e-4)
    assert spiral.impedance(5e9).imag == pytest.approx(62.832, abs=1e-3)


def test_array_of_frequencies():
    frequencies = np.array([1e9, 4e9, 8e9])
    impedance = Spiral(1e-9).impedance(frequencies)
    assert impedance.shape == (3,)
    assert np.allclose(impedance.real, 2 * math.pi * 5e9 * 1e-9 / 10)
    assert np.allclose(impedance.imag, 2 * math.pi * frequencies * 1e-9)


# ZERO INDUCTANCE
def test_zero_inductance_is_a_short():
    spiral = Spiral(0)
    assert spiral.resistance == 0
    assert spiral.impedance(5e9) == 0
    assert np.all(Spiral(0.0).impedance(np.linspace(1e9, 8e9, 5)) == 0)


# BAD INPUTS
def test_inductance_just_below_zero_fails():
    with pytest.raises(SpiralError, match="inductance must be zero or positive"):
        Spiral(-1e-15)


@pytest.mark.parametrize("value", BAD_NUMBERS)
def test_bad_inductance_fails(value):
    with pytest.raises(SpiralError, match="inductance"):
        Spiral(value)


@pytest.mark.parametrize("name", ["q", "q_frequency"])
@pytest.mark.parametrize("value", [0, -1e-3] + BAD_NUMBERS)
def test_bad_quality_fails(name, value):
    with pytest.raises(SpiralError, match=name):
        Spiral(1e-9, **{name: value})


@pytest.mark.parametrize("name", ["q", "q_frequency"])
def test_small_positive_quality_passes(name):
    assert Spiral(1e-9, **{name: 1e-3}).resistance > 0


@pytest.mark.parametrize("frequency", [-1.0, math.nan, math.inf, "5G", None, True, [], [1e9, -1e9],
                                       [[1e9], [1e9, 2e9]]])
def test_bad_frequency_fails(frequency):
    with pytest.raises(SpiralError, match="frequency"):
        Spiral(1e-9).impedance(frequency)


def test_zero_frequency_gives_the_resistance():
    assert Spiral(1e-9).impedance(0) == pytest.approx(complex(Spiral(1e-9).resistance, 0))
