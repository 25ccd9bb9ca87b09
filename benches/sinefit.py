"""Best-fit sine of ADC codes at a known frequency (IEEE 1241 three-parameter fit)."""

import math

import numpy


def fit(times, codes, frequency):
    """Least-squares A sin + B cos + C at the given frequency. Returns (amplitude, phase, offset, residuals)."""
    times = numpy.asarray(times, dtype=float)
    codes = numpy.asarray(codes, dtype=float)
    if times.ndim != 1 or times.shape != codes.shape:
        raise ValueError("times and codes must be two lists of equal length")
    if len(codes) < 4:
        raise ValueError(f"a sine fit needs at least 4 codes, got {len(codes)}")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(codes))):
        raise ValueError("times and codes must be finite numbers")
    if not frequency > 0:
        raise ValueError("the frequency must be positive")

    angle = 2 * math.pi * frequency * times
    basis = numpy.column_stack([numpy.sin(angle), numpy.cos(angle), numpy.ones_like(angle)])
    if numpy.linalg.matrix_rank(basis) < 3:
        raise ValueError("the sampling times do not resolve a sine at this frequency")
    (sine, cosine, offset), *_ = numpy.linalg.lstsq(basis, codes, rcond=None)
    residuals = codes - basis @ numpy.array([sine, cosine, offset])
    return math.hypot(sine, cosine), math.atan2(cosine, sine), offset, residuals


def worst_error(times, codes, frequency):
    """The largest distance of a code from the best-fit sine, in codes (LSB)."""
    return float(numpy.max(numpy.abs(fit(times, codes, frequency)[3])))
