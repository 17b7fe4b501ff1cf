import numpy as np
import pytest

from model.spectrum import coherent_bin, ideal_sndr_db, sndr_db

POINTS = 4096
BIN = 1365


def sine(amplitude=1.0, cycles=BIN, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(POINTS) / POINTS + phase)


def test_harmonic_at_minus_40_dbc_gives_40_db():
    record = 3.0 + sine() + sine(0.01, 3 * BIN % POINTS)
    assert sndr_db(record) == pytest.approx(40.0, abs=1e-6)


def test_white_noise_of_known_power():
    noise = np.random.default_rng(3).normal(0, 0.01, POINTS)
    expected = 10 * np.log10(0.5 / np.mean(noise**2))
    assert sndr_db(sine() + noise, BIN) == pytest.approx(expected, abs=0.05)


def test_signal_bin_is_found_and_the_other_tone_is_noise():
    record = sine(1.0, 100) + sine(0.1, 700)
    assert sndr_db(record) == pytest.approx(20.0, abs=1e-6)
    assert sndr_db(record, 700) == pytest.approx(-20.0, abs=1e-6)


def test_coherent_bin_near_a_third_of_the_rate():
    assert coherent_bin(4096, 50e6 / 3, 50e6) == 1365
    assert coherent_bin(4095, 50e6 / 3, 50e6) in (1364, 1366)
    with pytest.raises(ValueError):
        coherent_bin(4096, 30e6, 50e6)


def test_ideal_figure():
    assert ideal_sndr_db(7, -0.1) == pytest.approx(43.8)


@pytest.mark.parametrize("record", [np.zeros((64, 2)), np.ones(4), np.r_[sine()[:-1], np.nan], np.zeros(64)])
def test_bad_record_fails(record):
    with pytest.raises(ValueError):
        sndr_db(record)


def test_signal_bin_beyond_nyquist_fails():
    with pytest.raises(ValueError):
        sndr_db(sine(), POINTS // 2)
