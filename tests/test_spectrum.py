import math

import numpy
import pytest

import spectrum

RATE = 400e3
POINTS = 2**18
TONE = 13109
LSB = 2.4 / 1024


def tone(points, tone_bin, amplitude, phase=0.3):
    index = numpy.arange(points)
    return amplitude * numpy.sin(2 * math.pi * ((tone_bin * index) % points) / points + phase)


def ideal_quantizer(volts):
    # code k covers (k - 512, k - 511] LSB, as the SAR decides 1 only above the threshold
    return numpy.clip(numpy.ceil(volts / LSB) + 511, 0, 1023).astype(int)


def test_tone_and_white_noise_give_their_sndr_and_band_noise():
    noise = numpy.random.default_rng(5).normal(0, 0.5, POINTS)
    codes = 512 + tone(POINTS, TONE, 400) + noise
    record = spectrum.Spectrum(codes, TONE, RATE)
    assert record.amplitude == pytest.approx(400, rel=1e-3)
    assert record.sndr_db == pytest.approx(10 * math.log10(400**2 / 2 / 0.25), abs=0.05)
    # 32 bins each side of the tone (48.8 Hz) out of the 131072 of the band
    expected = 0.5 * math.sqrt(64 / (POINTS / 2)) / 400
    assert spectrum.band_noise(codes, TONE, RATE, 1.0) == pytest.approx(expected, rel=0.15)


def test_band_noise_is_referred_by_the_fitted_gain():
    noise = numpy.random.default_rng(6).normal(0, 0.5, POINTS)
    low = spectrum.band_noise(512 + tone(POINTS, TONE, 400) + noise, TONE, RATE, 1.0)
    high = spectrum.band_noise(512 + tone(POINTS, TONE, 200) + noise, TONE, RATE, 1.0)
    assert high / low == pytest.approx(2.0, rel=1e-3)


def test_folded_harmonic_is_found():
    points, tone_bin = 2**14, 6001             # the third harmonic folds to bin 1619
    codes = 512 + tone(points, tone_bin, 400) + tone(points, spectrum.image(tone_bin, 3, points), 0.4, 1.0)
    record = spectrum.Spectrum(codes, tone_bin, RATE)
    assert spectrum.image(tone_bin, 3, points) == 1619
    assert record.harmonic_db(3) == pytest.approx(-60.0, abs=0.01)
    assert record.harmonic_db(5) < -200


def test_bin_where_harmonics_fold_near_the_tone_is_refused():
    with pytest.raises(ValueError, match="harmonic 19 "):
        spectrum.check_bin(13107, POINTS, RATE)
    with pytest.raises(ValueError):
        spectrum.band_noise(512 + tone(POINTS, 13107, 400), 13107, RATE, 1.0)
    spectrum.check_bin(TONE, POINTS, RATE)


def test_folding_bin_is_read_only_when_allowed():
    codes = ideal_quantizer(tone(POINTS, 13107, 1.0695))
    synchronous = spectrum.band_noise(codes, 13107, RATE, 1.0695, folding_allowed=True)
    clean = spectrum.band_noise(ideal_quantizer(tone(POINTS, TONE, 1.0695)), TONE, RATE, 1.0695)
    assert synchronous > 5 * clean


def test_ideal_quantizer_reads_a_few_microvolts_in_band():
    # No harmonic below order 5000 folds into the band at bin 13109, so an
    # ideal 10-bit quantizer leaves only a few uV there, far below the 15 uV
    # that its error would give if it were white.
    noise = spectrum.band_noise(ideal_quantizer(tone(POINTS, TONE, 1.0695)), TONE, RATE, 1.0695)
    assert 0.5e-6 < noise < 8e-6


def test_codes_record_is_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n512\n1023\n")
    assert list(spectrum.read_codes(path, 3)) == [0, 512, 1023]


@pytest.mark.parametrize("text", ["", "1\n2\n", "1\n2\nx\n", "1\n2\n3.5\n", "1\n2\n1024\n", "1\n2\n-1\n", "1\n2\n3\n4\n"])
def test_short_garbled_or_out_of_range_record_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        spectrum.read_codes(path, 3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        spectrum.read_codes(tmp_path / "none.txt", 3)
