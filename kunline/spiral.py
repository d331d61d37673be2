import math
import numbers
from dataclasses import dataclass

import numpy as np


class SpiralError(ValueError):
    pass


def _number(name, value):
    if value is None:
        raise SpiralError(f"spiral {name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SpiralError(f"spiral {name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SpiralError(f"spiral {name} must be finite, not {value!r}")
    return value


@dataclass(frozen=True)
class Spiral:
    """Lumped spiral: series L with the series R that gives quality factor q at q_frequency."""

    inductance: float  # H
    q: float = 10.0
    q_frequency: float = 5e9  # Hz

    def __post_init__(self):
        inductance = _number("inductance", self.inductance)
        if inductance < 0:
            raise SpiralError(f"spiral inductance must be zero or positive, not {inductance!r}")
        values = {"inductance": inductance}
        for name in ("q", "q_frequency"):
            value = _number(name, getattr(self, name))
            if value <= 0:
                raise SpiralError(f"spiral {name} must be positive, not {value!r}")
            values[name] = value
        for name, value in values.items():
            object.__setattr__(self, name, value)

    @property
    def resistance(self):
        return 2 * math.pi * self.q_frequency * self.inductance / self.q

    def impedance(self, frequency):
        """R + jωL in ohms, for one frequency or an array of them in Hz."""
        try:
            raw = np.asarray(frequency)
        except ValueError:
            raw = np.asarray(None)
        if raw.dtype.kind not in "iuf":
            raise SpiralError(f"spiral frequency must be a number or an array of numbers, not {frequency!r}")
        values = raw.astype(float)
        if values.size == 0:
            raise SpiralError("spiral frequency array is empty")
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise SpiralError("spiral frequency must be finite and zero or positive")
        result = self.resistance + 1j * 2 * math.pi * values * self.inductance
        return complex(result) if result.ndim == 0 else result
