"""In-band SNDR of a coherent tone in the modulator's codes."""

import numpy as np
from scipy.signal import get_window

from . import plots
from .table import MeasurementError

SAMPLE_RATE = 5.12e6
BAND = 80e3
LEVELS = 7
# 4-term Blackman-Harris: sidelobes at -92 dB, main lobe 4 bins each side
WINDOW = "blackmanharris"
HALF_WIDTH = 4
HARMONICS = range(2, 10)


def check_codes(codes, length=None, levels=LEVELS):
    """codes as a float array, or an error if it is empty, of the wrong length or off the DAC levels.

    The levels are (2 n - levels) / levels for n = 0..levels; None skips that check (an analog signal).
    """
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the bitstream is not a list of numbers") from None
    if codes.ndim != 1:
        raise MeasurementError(f"the bitstream has shape {codes.shape}, expected one dimension")
    if codes.size == 0:
        raise MeasurementError("the bitstream is empty")
    if length is not None and codes.size != length:
        raise MeasurementError(f"the bitstream holds {codes.size} codes, expected {length}")
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("the bitstream holds a value that is not finite")
    if levels is not None:
        counts = (codes * levels + levels) / 2
        wrong = np.nonzero((np.abs(counts - np.round(counts)) > 1e-9) | (counts < -1e-9) | (counts > levels + 1e-9))[0]
        if wrong.size:
            raise MeasurementError(f"the bitstream is garbled: {wrong.size} codes off the DAC levels, "
                                   f"the first {codes[wrong[0]]!r} at index {wrong[0]}")
    return codes


def power_spectrum(values):
    """One-sided power of each bin, scaled so that a full-scale sine (amplitude 1) sums to 0.5
    over its main lobe, and white noise of variance s^2 gives s^2 / (N / 2) a bin."""
    window = get_window(WINDOW, values.size, fftbins=True)
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2
    return spectrum * 2 / (values.size * np.sum(window ** 2))


def _fill(power, excluded):
    """Noise in excluded bins, taken as the mean of the nearest HALF_WIDTH free bins on each side."""
    filled = power.copy()
    free = np.nonzero(~excluded)[0]
    for index in np.nonzero(excluded)[0]:
        below = free[free < index][-HALF_WIDTH:]
        above = free[free > index][:HALF_WIDTH]
        neighbours = np.concatenate([below, above])
        filled[index] = power[neighbours].mean() if neighbours.size else 0.0
    return filled


def sndr(codes, tone_bin, length=None, sample_rate=SAMPLE_RATE, band=BAND, levels=LEVELS):
    """SNDR, SNR, THD and tone level in dB of a coherent tone at tone_bin, in [0, band].

    The tone is its main lobe. Bins 0..HALF_WIDTH hold the window's DC and are excluded; their
    noise, and that under the tone, is filled in from the neighbouring bins. Harmonics count as
    distortion in SNDR and are taken out of SNR the same way.
    """
    codes = check_codes(codes, length, levels)
    size = codes.size
    band_bin = int(np.floor(band * size / sample_rate))
    if not HALF_WIDTH < tone_bin - HALF_WIDTH or tone_bin + HALF_WIDTH > band_bin:
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band (bins {2 * HALF_WIDTH + 1} to {band_bin - HALF_WIDTH})")
    power = power_spectrum(codes)[:band_bin + 1]

    peak = HALF_WIDTH + 1 + int(np.argmax(power[HALF_WIDTH + 1:]))
    if abs(peak - tone_bin) > 1:
        raise MeasurementError(f"the largest in-band bin is {peak}, not the tone bin {tone_bin}")

    bins = np.arange(band_bin + 1)
    dc = bins <= HALF_WIDTH
    tone = np.abs(bins - tone_bin) <= HALF_WIDTH
    harmonic = np.zeros_like(dc)
    for order in HARMONICS:
        if order * tone_bin - HALF_WIDTH > band_bin:
            break
        harmonic |= np.abs(bins - order * tone_bin) <= HALF_WIDTH
    harmonic &= ~tone

    noise_floor = _fill(power, dc | tone)
    signal = float(np.sum(power[tone]) - np.sum(noise_floor[tone]))
    if signal <= 0:
        raise MeasurementError(f"no tone above the noise at bin {tone_bin}")
    noise_and_distortion = float(np.sum(noise_floor))
    noise_only = float(np.sum(_fill(power, dc | tone | harmonic)))
    # the harmonics' bins with the noise in them, so THD is an upper bound
    distortion = max(float(np.sum(power[harmonic])), 1e-30)

    return {
        "sndr_db": 10 * np.log10(signal / noise_and_distortion),
        "snr_db": 10 * np.log10(signal / noise_only),
        "thd_db": 10 * np.log10(distortion / signal),
        "tone_dbfs": 10 * np.log10(signal / 0.5),
        "noise_dbfs": 10 * np.log10(noise_and_distortion / 0.5),
    }


def plot(codes, path, sample_rate=SAMPLE_RATE, band=BAND, title=None):
    """A small PNG of the codes' spectrum in dBFS up to half the sample rate, with the band marked."""
    codes = check_codes(codes, levels=None)
    power = power_spectrum(codes)
    frequency = np.arange(power.size) * sample_rate / codes.size
    with plots.figure(path) as axes:
        axes.semilogx(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-20) / 0.5), linewidth=0.5)
        axes.axvline(band, color="0.4", linewidth=0.8)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("power per bin (dBFS)")
        axes.set_ylim(-160, 5)
        if title:
            axes.set_title(title, fontsize=9)
        axes.grid(alpha=0.3)
