"""OFDM test record and EVM"""

import math

import numpy as np

FFT_SIZE = 64
PREFIX = 16
BANDWIDTH = 20e6
USED = np.r_[-26:0, 1:27]
PILOTS = np.array([-21, -7, 7, 21])
DATA = np.setdiff1d(USED, PILOTS)
QAM_LEVELS = np.arange(-7, 8, 2)


class RecordError(Exception):
    pass


def qam64(rng, count):
    """Random 64-QAM points with unit mean power."""
    points = rng.choice(QAM_LEVELS, size=count) + 1j * rng.choice(QAM_LEVELS, size=count)
    return points / math.sqrt(42)


def record(symbols, oversample, seed):
    """A 20 MHz 64-QAM OFDM record, sampled at oversample times 20 MHz, and its data points.

    Each symbol carries 48 data and 4 pilot subcarriers and a 16-sample cyclic prefix. The
    record is scaled to unit rms.
    """
    if symbols < 1 or oversample < 1:
        raise RecordError(f"a record needs at least one symbol and an oversampling of 1 or more, got {symbols} and {oversample}")
    rng = np.random.default_rng(seed)
    size = FFT_SIZE * oversample
    data = qam64(rng, symbols * DATA.size).reshape(symbols, DATA.size)

    # Fill the used subcarriers
    bins = np.zeros((symbols, size), dtype=complex)
    bins[:, DATA % size] = data
    bins[:, PILOTS % size] = 1.0

    # Convert to time and add the prefix
    body = np.fft.ifft(bins, axis=1)
    samples = np.hstack([body[:, -PREFIX * oversample:], body]).ravel()
    return samples / np.sqrt(np.mean(np.abs(samples) ** 2)), data


def clip(samples, level):
    """Limit the magnitude of every sample to level, keeping its phase."""
    magnitude = np.abs(samples)
    scale = np.minimum(1.0, level / np.maximum(magnitude, 1e-300))
    return samples * scale


def demodulate(samples, symbols, oversample):
    """Data subcarriers of each symbol, after the prefix is dropped."""
    size = FFT_SIZE * oversample
    length = (FFT_SIZE + PREFIX) * oversample
    samples = np.asarray(samples)
    if samples.ndim != 1 or samples.size != symbols * length:
        raise RecordError(f"expected {symbols} symbols of {length} samples, got {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise RecordError("the record holds a sample that is not finite")
    body = samples.reshape(symbols, length)[:, PREFIX * oversample:]
    return np.fft.fft(body, axis=1)[:, DATA % size]


def evm_db(received, reference):
    """EVM of received against reference points, in dB, after one complex gain is removed."""
    received = np.asarray(received).ravel()
    reference = np.asarray(reference).ravel()
    if received.shape != reference.shape or received.size == 0:
        raise RecordError(f"EVM needs equal sets of points, got {received.shape} and {reference.shape}")
    gain = np.vdot(received, reference) / np.vdot(received, received)
    error = gain * received - reference
    ratio = np.sum(np.abs(error) ** 2) / np.sum(np.abs(reference) ** 2)
    return 10 * math.log10(max(ratio, 1e-30))
