"""Spectra of coherent ADC code records: tone, noise near the tone, SNDR and harmonics."""

import math
import pathlib

import numpy

BAND_HZ = 50.0
HIGHEST_ORDER = 5000
CODES = 1024


def read_codes(path, count):
    """The codes of a model run, one integer a line; anything else, or a short record, fails."""
    lines = pathlib.Path(path).read_text().split()
    if len(lines) != count:
        raise ValueError(f"{path}: {len(lines)} codes, not {count}")
    try:
        codes = numpy.array([int(line, 10) for line in lines])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError(f"{path}: a code outside 0..{CODES - 1}")
    return codes


def image(tone_bin, order, points):
    """The bin on which harmonic `order` of the tone falls once folded into the first Nyquist zone."""
    place = (order * tone_bin) % points
    return min(place, points - place)


def check_bin(tone_bin, points, rate, band_hz=BAND_HZ, highest=HIGHEST_ORDER):
    """Refuses a tone bin on which a harmonic up to `highest` folds within band_hz of the tone."""
    if not 0 < tone_bin < points // 2:
        raise ValueError(f"bin {tone_bin} is outside the first Nyquist zone of {points} points")
    for order in range(2, highest + 1):
        distance = abs(image(tone_bin, order, points) - tone_bin) * rate / points
        if distance <= band_hz:
            raise ValueError(f"harmonic {order} of bin {tone_bin} folds {distance:.2f} Hz from the tone")


class Spectrum:
    """One-sided power per bin (codes^2) of a record with a coherent tone at tone_bin."""

    def __init__(self, codes, tone_bin, rate):
        codes = numpy.asarray(codes, dtype=float)
        if codes.ndim != 1 or len(codes) < 8:
            raise ValueError("a spectrum needs one record of at least 8 codes")
        self.points = len(codes)
        if not 0 < tone_bin < self.points // 2:
            raise ValueError(f"bin {tone_bin} is outside the first Nyquist zone of {self.points} points")
        self.tone_bin = tone_bin
        self.rate = rate
        transform = numpy.fft.rfft(codes) / self.points
        power = 2 * numpy.abs(transform) ** 2
        power[0] = 0.0
        if self.points % 2 == 0:
            power[-1] /= 2
        self.power = power

    @property
    def amplitude(self):
        """Peak amplitude of the tone in codes, which the least-squares sine fit gives for a coherent record."""
        return math.sqrt(2 * self.power[self.tone_bin])

    @property
    def sndr_db(self):
        rest = self.power.sum() - self.power[self.tone_bin]
        return 10 * math.log10(self.power[self.tone_bin] / rest)

    def band_rms(self, band_hz=BAND_HZ):
        """rms (codes) of the bins within band_hz of the tone, the tone's own bin left out."""
        width = int(math.floor(band_hz * self.points / self.rate))
        low, high = self.tone_bin - width, self.tone_bin + width
        if low < 1 or high >= len(self.power):
            raise ValueError("the band runs past DC or Nyquist")
        band = self.power[low:high + 1].sum() - self.power[self.tone_bin]
        return math.sqrt(band)

    def harmonic_db(self, order):
        return 10 * math.log10(self.power[image(self.tone_bin, order, self.points)] / self.power[self.tone_bin])


def band_noise(codes, tone_bin, rate, input_amplitude, folding_allowed=False):
    """Noise within BAND_HZ of the tone referred to the input (units of input_amplitude, rms).

    The codes' in-band rms is divided by the fitted gain, the tone's amplitude
    in codes over input_amplitude. A bin on which the tone's harmonics fold
    into the band is refused unless folding_allowed, because the band would
    then hold distortion and not noise.
    """
    if not folding_allowed:
        check_bin(tone_bin, len(codes), rate)
    spectrum = Spectrum(codes, tone_bin, rate)
    return spectrum.band_rms() * input_amplitude / spectrum.amplitude
