"""Static and dynamic figures of an 8-bit converter from its codes."""

import math

import numpy

CODES = 256


class LinearityError(ValueError):
    pass


# RAMP
def ramp_inputs(vref, points_per_code):
    """A uniform ramp over 0 to vref with points_per_code inputs in every code width."""
    if points_per_code < 1 or not vref > 0:
        raise LinearityError(f"no ramp of {points_per_code} points a code up to {vref!r}")
    count = CODES * points_per_code
    return [(k + 0.5) * vref / count for k in range(count)]


def histogram(codes):
    codes = numpy.asarray(codes)
    if codes.size == 0 or codes.min() < 0 or codes.max() >= CODES:
        raise LinearityError("codes are missing or outside 0..255")
    return numpy.bincount(codes, minlength=CODES)


def ramp_figures(codes, points_per_code):
    """Missing codes, and the largest DNL and INL in LSB from a uniform ramp's code histogram.

    The end codes take the out-of-range inputs as well, so they count for missing codes only.
    INL is the running sum of DNL, from the first inner code.
    """
    counts = histogram(codes)
    if len(codes) != CODES * points_per_code:
        raise LinearityError(f"{len(codes)} codes do not make a ramp of {points_per_code} points a code")
    inner = counts[1:CODES - 1].astype(float)
    dnl = inner / inner.mean() - 1.0
    inl = numpy.cumsum(dnl)
    return {
        "missing_codes": int(numpy.count_nonzero(counts == 0)),
        "dnl_lsb": float(numpy.abs(dnl).max()),
        "inl_lsb": float(numpy.abs(inl).max()),
        "dnl": dnl,
        "inl": inl,
    }


# SINE
def sine_inputs(vref, conversions, cycles, amplitude_fraction):
    """A coherently sampled sine around vref/2; cycles and conversions must share no factor."""
    if math.gcd(conversions, cycles) != 1 or not 0 < amplitude_fraction <= 1:
        raise LinearityError(f"{cycles} cycles in {conversions} conversions is not coherent")
    amplitude = amplitude_fraction * vref / 2
    return [vref / 2 + amplitude * math.sin(2 * math.pi * cycles * k / conversions) for k in range(conversions)]


def enob(codes, cycles):
    """Effective bits from SINAD, with the signal in bin cycles and every other bin but DC as noise."""
    codes = numpy.asarray(codes, dtype=float)
    count = codes.size
    if count < 16 or not 0 < cycles < count // 2:
        raise LinearityError(f"no sine of {cycles} cycles in {count} codes")
    spectrum = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    noise = spectrum[1:].sum() - signal
    if not signal > 0 or not noise > 0:
        raise LinearityError("the spectrum has no signal or no noise")
    sinad = 10 * math.log10(signal / noise)
    return (sinad - 1.76) / 6.02, spectrum


# CONVERSION ERROR
def code_errors(inputs, codes, lsb):
    """vin/LSB - (code + 0.5) for each conversion."""
    if len(inputs) != len(codes) or not lsb > 0:
        raise LinearityError("inputs and codes do not pair up")
    return [vin / lsb - (code + 0.5) for vin, code in zip(inputs, codes)]


def spread(values, limit):
    """Mean, standard deviation, mean plus three sigma of the magnitude, and the share beyond limit."""
    values = numpy.asarray(values, dtype=float)
    if values.size < 2:
        raise LinearityError("a spread needs two values or more")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {
        "mean": mean,
        "sigma": sigma,
        "three_sigma": abs(mean) + 3 * sigma,
        "beyond": float(numpy.mean(numpy.abs(values) > limit)),
        "worst": float(numpy.abs(values).max()),
    }
