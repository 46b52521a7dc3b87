# =============================================================================
# spectrum.py   SNDR and SFDR of a coherent record
# =============================================================================

import numpy as np

RECORD = 4096
CYCLES = 2007


class SpectrumError(Exception):
    pass


def coherent_sine(amplitude, cycles=CYCLES, length=RECORD, phase=0.0):
    """Samples of a sine with exactly `cycles` periods in `length` samples."""
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * cycles * n / length + phase)


def power_spectrum(record):
    """One-sided power of each bin, DC to Nyquist, of a rectangular window."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 8 or record.size % 2:
        raise SpectrumError(f"record of {record.size} samples; an even length of 8 or more is needed")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds values that are not finite")
    power = np.abs(np.fft.rfft(record)) ** 2 / record.size**2
    power[1:-1] *= 2
    return power


def sndr_sfdr(record, cycles=CYCLES):
    """SNDR and SFDR in dB of a coherent record whose signal sits in bin `cycles`.

    The record must hold a whole number of periods, so the signal falls in one
    bin and needs no window. Bin 0 (DC) is left out of noise and spurs.
    """
    power = power_spectrum(record)
    if not 0 < cycles < power.size - 1:
        raise SpectrumError(f"signal bin {cycles} is outside 1 to {power.size - 2}")
    signal = power[cycles]
    rest = np.delete(power, [0, cycles])
    if signal <= 0 or signal <= rest.max():
        raise SpectrumError("the signal bin is not the largest, so the record does not hold the sine")
    noise = rest.sum()
    spur = rest.max()
    if noise <= 0:
        return np.inf, np.inf
    return 10 * np.log10(signal / noise), 10 * np.log10(signal / spur)
