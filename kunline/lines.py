import cmath
import math
import numbers
from typing import NamedTuple


class LineError(ValueError):
    pass


class BeyerParameters(NamedTuple):
    a: float  # gate-line loss, n ωc / 2ωg
    b: float  # drain-line loss, n ωd / 2ωc


# INPUT CHECKS
def _positive(name, value):
    if value is None:
        raise LineError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LineError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise LineError(f"{name} must be finite, not {value!r}")
    if value <= 0:
        raise LineError(f"{name} must be positive, not {value!r}")
    return value


def _padding(value):
    if value is None:
        raise LineError("padding_capacitance is missing (give 0 for none)")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LineError(f"padding_capacitance must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0:
        raise LineError(f"padding_capacitance must be zero or positive and finite, not {value!r}")
    return value


def _sections(value):
    if value is None:
        raise LineError("sections is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise LineError(f"sections must be a whole number of at least 1, not {value!r}")
    return int(value)


def _pass_band(frequency, cutoff):
    if frequency >= cutoff:
        raise LineError(f"frequency {frequency:.6g} Hz is at or above the section cutoff {cutoff:.6g} Hz")


# LOSSLESS SECTION
def characteristic_impedance(inductance, capacitance):
    """Z0 = √(L/C) of a constant-k section, in ohms."""
    inductance = _positive("inductance", inductance)
    capacitance = _positive("capacitance", capacitance)
    return math.sqrt(inductance / capacitance)


def cutoff_frequency(inductance, capacitance):
    """Section cutoff in Hz, from ωc = 2/√(LC), so fc = 1/(π√(LC))."""
    inductance = _positive("inductance", inductance)
    capacitance = _positive("capacitance", capacitance)
    # Wideband Splitter Amplifier Design (Chapter 3.1) prints ω0 = 2√LC, which is a
    # slip. Its own eq. (2) in Chapter 2 and the lecture notes Broadband amplifier
    # design (zero loss attenuation factor) agree on 2/√(LC).
    return 1.0 / (math.pi * math.sqrt(inductance * capacitance))


def image_impedance(inductance, capacitance, frequency):
    """Mid-series image impedance Z0·√(1 − (f/fc)²) in ohms, for f below fc.

    At and above fc the image impedance is zero or imaginary and no wave passes,
    so LineError is raised there rather than a complex number returned.
    """
    frequency = _positive("frequency", frequency)
    impedance = characteristic_impedance(inductance, capacitance)
    cutoff = cutoff_frequency(inductance, capacitance)
    _pass_band(frequency, cutoff)
    ratio = frequency / cutoff
    return impedance * math.sqrt((1.0 - ratio) * (1.0 + ratio))


def termination_corner(resistance, capacitance):
    """Low-frequency corner in Hz of a termination R bypassed by C, from ωL = 2/(R·C)."""
    resistance = _positive("resistance", resistance)
    capacitance = _positive("capacitance", capacitance)
    return 1.0 / (math.pi * resistance * capacitance)


# LOSSY LINES
def _section_attenuation(frequency, inductance, admittance):
    # Image propagation constant of a symmetric section, cosh γ = 1 + ZY/2. Without
    # loss it is the e^γ form of Broadband amplifier design (zero loss attenuation
    # factor), and with small loss it reduces to the Beyer forms of the same notes.
    product = 1j * 2 * math.pi * frequency * inductance * admittance
    return cmath.acosh(1 + product / 2).real


def gate_attenuation(frequency, inductance, input_capacitance, input_resistance, padding_capacitance=0.0):
    """Gate-line attenuation αg·lg in nepers per section.

    The shunt arm is Cgs in series with Ri (input_capacitance, input_resistance),
    in parallel with any padding capacitance. Defined below the section cutoff only.
    """
    frequency = _positive("frequency", frequency)
    inductance = _positive("inductance", inductance)
    capacitance = _positive("input_capacitance", input_capacitance)
    resistance = _positive("input_resistance", input_resistance)
    padding = _padding(padding_capacitance)
    _pass_band(frequency, cutoff_frequency(inductance, capacitance + padding))

    omega = 2 * math.pi * frequency
    admittance = 1j * omega * padding + 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
    return _section_attenuation(frequency, inductance, admittance)


def drain_attenuation(frequency, inductance, output_capacitance, output_resistance, padding_capacitance=0.0):
    """Drain-line attenuation αd·ld in nepers per section.

    The shunt arm is Cds in parallel with rds (output_capacitance, output_resistance)
    and any padding capacitance. Defined below the section cutoff only.
    """
    frequency = _positive("frequency", frequency)
    inductance = _positive("inductance", inductance)
    capacitance = _positive("output_capacitance", output_capacitance)
    resistance = _positive("output_resistance", output_resistance)
    padding = _padding(padding_capacitance)
    _pass_band(frequency, cutoff_frequency(inductance, capacitance + padding))

    omega = 2 * math.pi * frequency
    admittance = 1 / resistance + 1j * omega * (capacitance + padding)
    return _section_attenuation(frequency, inductance, admittance)


def beyer_parameters(sections, cutoff, input_resistance, input_capacitance, output_resistance, output_capacitance):
    """Beyer a = n·ωc/(2ωg) and b = n·ωd/(2ωc), with ωg = 1/(Ri·Cgs) and ωd = 1/(rds·Cds).

    The cutoff is in Hz and is shared by synchronous gate and drain lines.
    """
    sections = _sections(sections)
    cutoff = _positive("cutoff", cutoff)
    input_resistance = _positive("input_resistance", input_resistance)
    input_capacitance = _positive("input_capacitance", input_capacitance)
    output_resistance = _positive("output_resistance", output_resistance)
    output_capacitance = _positive("output_capacitance", output_capacitance)

    omega_cutoff = 2 * math.pi * cutoff
    omega_gate = 1 / (input_resistance * input_capacitance)
    omega_drain = 1 / (output_resistance * output_capacitance)
    return BeyerParameters(a=sections * omega_cutoff / (2 * omega_gate),
                           b=sections * omega_drain / (2 * omega_cutoff))


def optimum_sections(gate_loss, drain_loss):
    """N_opt = ln(αg·lg / αd·ld) / (αg·lg − αd·ld), from per-section losses in nepers.

    The result is symmetric in its arguments and tends to 1/α as the losses meet.
    """
    gate_loss = _positive("gate_loss", gate_loss)
    drain_loss = _positive("drain_loss", drain_loss)

    difference = gate_loss - drain_loss
    if difference == 0:
        return 1.0 / drain_loss
    # Near equal losses the logarithm is taken with log1p of the relative
    # difference, because ln of the ratio over the difference would cancel there.
    if 0.5 <= gate_loss / drain_loss <= 2.0:
        return math.log1p(difference / drain_loss) / difference
    return (math.log(gate_loss) - math.log(drain_loss)) / difference
