"""Tests of the OFDM record and EVM"""

import numpy as np
import pytest

from swale import ofdm

SYMBOLS = 6
OVERSAMPLE = 4


def test_record_carries_its_data_on_the_used_subcarriers():
    samples, data = ofdm.record(SYMBOLS, OVERSAMPLE, seed=3)
    assert np.sqrt(np.mean(np.abs(samples) ** 2)) == pytest.approx(1.0)
    received = ofdm.demodulate(samples, SYMBOLS, OVERSAMPLE)
    gain = received[0, 0] / data[0, 0]
    assert np.allclose(received, gain * data)

    # Nothing outside the used subcarriers
    size = ofdm.FFT_SIZE * OVERSAMPLE
    length = (ofdm.FFT_SIZE + ofdm.PREFIX) * OVERSAMPLE
    spectrum = np.fft.fft(samples.reshape(SYMBOLS, length)[:, ofdm.PREFIX * OVERSAMPLE:], axis=1)
    unused = np.setdiff1d(np.arange(size), ofdm.USED % size)
    assert np.max(np.abs(spectrum[:, unused])) < 1e-9 * np.max(np.abs(spectrum))


def test_prefix_repeats_the_end_of_each_symbol():
    samples, _ = ofdm.record(SYMBOLS, OVERSAMPLE, seed=3)
    symbols = samples.reshape(SYMBOLS, -1)
    prefix = ofdm.PREFIX * OVERSAMPLE
    assert np.allclose(symbols[:, :prefix], symbols[:, -prefix:])


def test_record_repeats_with_its_seed():
    first, _ = ofdm.record(SYMBOLS, OVERSAMPLE, seed=5)
    second, _ = ofdm.record(SYMBOLS, OVERSAMPLE, seed=5)
    other, _ = ofdm.record(SYMBOLS, OVERSAMPLE, seed=6)
    assert np.array_equal(first, second)
    assert not np.allclose(first, other)


def test_qam_points_have_unit_power():
    points = ofdm.qam64(np.random.default_rng(1), 64000)
    assert np.mean(np.abs(points) ** 2) == pytest.approx(1.0, rel=0.02)
    assert set(np.round(points.real * np.sqrt(42)).astype(int)) == set(ofdm.QAM_LEVELS)


def test_evm_of_a_known_error():
    rng = np.random.default_rng(2)
    reference = ofdm.qam64(rng, 20000)
    noise = (rng.normal(size=reference.size) + 1j * rng.normal(size=reference.size)) / np.sqrt(2)
    noise *= 10 ** (-30 / 20) / np.sqrt(np.mean(np.abs(noise) ** 2))
    assert ofdm.evm_db(reference + noise, reference) == pytest.approx(-30.0, abs=0.1)


def test_evm_removes_one_complex_gain():
    reference = ofdm.qam64(np.random.default_rng(2), 2000)
    assert ofdm.evm_db(0.3 * np.exp(0.7j) * reference, reference) < -100


def test_evm_is_taken_against_the_reference_power():
    rng = np.random.default_rng(4)
    reference = ofdm.qam64(rng, 20000)
    error = 0.1 * ofdm.qam64(rng, reference.size)
    assert ofdm.evm_db(reference + error, reference) == pytest.approx(-20.0, abs=0.2)
    assert ofdm.evm_db(2 * reference + error, reference) == pytest.approx(-26.0, abs=0.2)


def test_clip_limits_magnitude_and_keeps_phase():
    samples = np.array([3 + 4j, 0.3 - 0.4j, 0])
    clipped = ofdm.clip(samples, 1.0)
    assert np.allclose(np.abs(clipped), [1.0, 0.5, 0.0])
    assert np.angle(clipped[0]) == pytest.approx(np.angle(samples[0]))


def test_demodulate_refuses_a_record_of_the_wrong_length():
    samples, _ = ofdm.record(SYMBOLS, OVERSAMPLE, seed=3)
    with pytest.raises(ofdm.RecordError, match="expected"):
        ofdm.demodulate(samples[:-1], SYMBOLS, OVERSAMPLE)


def test_demodulate_refuses_a_garbled_record():
    samples, _ = ofdm.record(SYMBOLS, OVERSAMPLE, seed=3)
    samples[10] = np.nan
    with pytest.raises(ofdm.RecordError, match="not finite"):
        ofdm.demodulate(samples, SYMBOLS, OVERSAMPLE)


def test_evm_refuses_unequal_sets():
    with pytest.raises(ofdm.RecordError):
        ofdm.evm_db(np.ones(4), np.ones(5))
