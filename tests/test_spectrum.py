import numpy as np
import pytest

from bealoop.spectrum import BAND, SAMPLE_RATE, sndr
from bealoop.table import MeasurementError

LENGTH = 32768
TONE_BIN = 113
AMPLITUDE = 0.5


def noisy_tone(sndr_db, seed=1, tone_bin=TONE_BIN):
    """A tone plus white noise whose expected power in the band gives sndr_db."""
    n = np.arange(LENGTH)
    signal = AMPLITUDE * np.sin(2 * np.pi * tone_bin * n / LENGTH + 0.3)
    in_band = AMPLITUDE ** 2 / 2 / 10 ** (sndr_db / 10)
    sigma = np.sqrt(in_band * SAMPLE_RATE / 2 / BAND)
    return signal + np.random.default_rng(seed).normal(0.0, sigma, LENGTH)


@pytest.mark.parametrize("expected", [50.0, 75.0, 90.0])
def test_recovers_known_sndr(expected):
    # One record's in-band noise scatters by about 0.35 dB, so the noise power is averaged over
    # 32 records, which leaves about 0.06 dB.
    noise = []
    for seed in range(1, 33):
        figures = sndr(noisy_tone(expected, seed), TONE_BIN, length=LENGTH, levels=None)
        assert figures["sndr_db"] == pytest.approx(expected, abs=1.5)
        assert figures["tone_dbfs"] == pytest.approx(-6.02, abs=0.05)
        noise.append(10 ** (-figures["sndr_db"] / 10))
    assert -10 * np.log10(np.mean(noise)) == pytest.approx(expected, abs=0.2)


def test_catches_twice_the_noise_power():
    base = noisy_tone(75.0)
    signal = AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * np.arange(LENGTH) / LENGTH + 0.3)
    doubled = signal + (base - signal) * np.sqrt(2)
    drop = sndr(base, TONE_BIN, levels=None)["sndr_db"] - sndr(doubled, TONE_BIN, levels=None)["sndr_db"]
    assert drop == pytest.approx(10 * np.log10(2), abs=0.05)


def test_catches_twice_the_tone_power():
    base = noisy_tone(75.0)
    signal = AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * np.arange(LENGTH) / LENGTH + 0.3)
    louder = base + signal * (np.sqrt(2) - 1)
    rise = sndr(louder, TONE_BIN, levels=None)["sndr_db"] - sndr(base, TONE_BIN, levels=None)["sndr_db"]
    assert rise == pytest.approx(10 * np.log10(2), abs=0.05)


def test_harmonics_count_in_sndr_not_snr():
    base = noisy_tone(80.0)
    third = 1e-3 * np.sin(2 * np.pi * 3 * TONE_BIN * np.arange(LENGTH) / LENGTH)
    figures = sndr(base + third, TONE_BIN, levels=None)
    assert figures["snr_db"] == pytest.approx(80.0, abs=0.3)
    assert figures["thd_db"] == pytest.approx(20 * np.log10(1e-3 / AMPLITUDE), abs=0.3)
    assert figures["sndr_db"] < 55


@pytest.mark.parametrize("wrong", [TONE_BIN - 3, TONE_BIN + 40, 2 * TONE_BIN])
def test_wrong_tone_bin(wrong):
    with pytest.raises(MeasurementError, match="not the tone bin"):
        sndr(noisy_tone(75.0), wrong, levels=None)


def test_tone_outside_the_band():
    with pytest.raises(MeasurementError, match="not inside the band"):
        sndr(noisy_tone(75.0), 600, levels=None)


def codes(count=LENGTH):
    return (2 * np.random.default_rng(1).integers(0, 8, count) - 7) / 7


def test_truncated_bitstream():
    with pytest.raises(MeasurementError, match="expected 32768"):
        sndr(codes(LENGTH - 100), TONE_BIN, length=LENGTH)


def test_empty_bitstream():
    with pytest.raises(MeasurementError, match="empty"):
        sndr([], TONE_BIN, length=LENGTH)


def test_garbled_bitstream():
    garbled = codes()
    garbled[1000] = 0.5
    with pytest.raises(MeasurementError, match="garbled"):
        sndr(garbled, TONE_BIN, length=LENGTH)


def test_bitstream_with_nan():
    broken = codes()
    broken[7] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        sndr(broken, TONE_BIN, length=LENGTH)
