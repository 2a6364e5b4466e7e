# ==============================================================================
# test_dsp.py    decimator, spectrum and flicker synthesis
# ==============================================================================

import math

import numpy as np
import pytest

from avel.model import dsp

N = dsp.POINTS
INDEX = np.arange(N)


def sine(amplitude, tone_bin, phase=0.0):
    return amplitude * np.sin(2 * np.pi * tone_bin * INDEX / N + phase)


def exact_noise(variance, seed, removed=(7, 21)):
    """Gaussian noise with its DC and the given bins taken out, scaled to an exact variance."""
    rng = np.random.Generator(np.random.PCG64(seed))
    bins = np.fft.rfft(rng.standard_normal(N))
    bins[[0, *removed]] = 0
    noise = np.fft.irfft(bins, n=N)
    return noise * math.sqrt(variance / np.mean(noise ** 2))


# ---- decimator ---------------------------------------------------------------

def test_decimator_equals_direct_sum_for_random_codes():
    rng = np.random.Generator(np.random.PCG64(5))
    for osr in (2, 32, 128):
        codes = rng.integers(0, 9, size=(64, osr))
        assert np.array_equal(dsp.decimate(codes), dsp.direct_sum(codes))


@pytest.mark.parametrize("pattern", ["zeros", "eights", "zero_first", "eight_first"])
def test_decimator_equals_direct_sum_for_edge_codes(pattern):
    osr = 32
    alternating = np.arange(osr) % 2 * 8
    codes = {
        "zeros":       np.zeros((3, osr), dtype=int),
        "eights":      np.full((3, osr), 8),
        "zero_first":  np.tile(alternating, (3, 1)),
        "eight_first": np.tile(8 - alternating, (3, 1)),
    }[pattern]

    assert np.array_equal(dsp.decimate(codes), dsp.direct_sum(codes))


def test_decimator_against_hand_sums():
    # weights N - n: odd cycles of 32 carry 31, 29 .. 1 and even ones 32, 30 .. 2
    assert dsp.decimate(np.array([[1, 2, 3]])).tolist() == [10]
    assert dsp.decimate(np.array([[3, 2, 1]])).tolist() == [14]
    assert dsp.decimate(np.full((1, 32), 8)).tolist() == [4224]
    alternating = np.arange(32) % 2 * 8
    assert dsp.decimate(alternating[None, :]).tolist() == [8 * sum(range(1, 32, 2))]
    assert dsp.decimate(8 - alternating[None, :]).tolist() == [8 * sum(range(2, 33, 2))]


@pytest.mark.parametrize("codes", [
    np.arange(8),
    np.array([[0, 9, 1]]),
    np.array([[0, -1, 1]]),
    np.array([[0.0, 1.0, 2.0]]),
    np.array([["1", "2"]]),
], ids=["one_dimensional", "nine", "negative", "float", "text"])
def test_decimator_refuses_garbled_codes(codes):
    with pytest.raises(ValueError):
        dsp.decimate(codes)
    with pytest.raises(ValueError):
        dsp.direct_sum(codes)


# ---- spectrum against the hand calculation -----------------------------------

def test_spectrum_against_hand_figures():
    amplitude, harmonic, variance = 1.0, 1e-3, 1e-6
    samples = sine(amplitude, 7, 0.3) + sine(harmonic, 21, 1.1) + exact_noise(variance, seed=11)

    figures = dsp.spectrum(samples, 7)

    hand_sinad = 10 * math.log10((amplitude ** 2 / 2) / (harmonic ** 2 / 2 + variance))
    hand_sfdr = 20 * math.log10(amplitude / harmonic)
    largest_noise_bin = np.delete(dsp.bin_powers(exact_noise(variance, seed=11))[1:], [6, 20]).max()
    assert harmonic ** 2 / 2 > largest_noise_bin
    assert abs(figures["sinad_db"] - hand_sinad) < 0.1, (figures, hand_sinad)
    assert abs(figures["sfdr_db"] - hand_sfdr) < 0.1, (figures, hand_sfdr)


def test_bin_powers_sum_to_the_mean_square():
    samples = exact_noise(2e-4, seed=3, removed=())
    assert dsp.bin_powers(samples).sum() == pytest.approx(np.mean(samples ** 2), rel=1e-12)


@pytest.mark.parametrize("sizes", [(2e-3, 1e-3), (1e-3, 2e-3)], ids=["larger_first", "larger_second"])
def test_sfdr_takes_the_larger_spur_in_either_order(sizes):
    first, second = sizes
    samples = sine(1.0, 7) + sine(first, 21, 0.4) + sine(second, 35, 0.9) + exact_noise(1e-9, 4, (7, 21, 35))

    figures = dsp.spectrum(samples, 7)

    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(1 / 2e-3), abs=0.01)
    hand_sinad = 10 * math.log10(0.5 / ((first ** 2 + second ** 2) / 2 + 1e-9))
    assert figures["sinad_db"] == pytest.approx(hand_sinad, abs=0.01)


def test_tone_at_the_wrong_bin_reads_low():
    samples = sine(1.0, 7) + exact_noise(1e-8, 2)
    assert dsp.spectrum(samples, 8)["sinad_db"] < 0


# ---- spectrum failures -------------------------------------------------------

@pytest.mark.parametrize("length", [N - 1, N + 1, 512])
def test_spectrum_refuses_another_length(length):
    with pytest.raises(ValueError, match="1024"):
        dsp.spectrum(np.sin(np.arange(length)), 7)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_spectrum_refuses_non_finite_samples(bad):
    samples = sine(1.0, 7) + exact_noise(1e-8, 2)
    samples[100] = bad
    with pytest.raises(ValueError, match="finite"):
        dsp.spectrum(samples, 7)


@pytest.mark.parametrize("tone_bin", [0, -1, 512, 513, 7.0, True])
def test_spectrum_refuses_a_tone_bin_out_of_range(tone_bin):
    with pytest.raises(ValueError, match="tone bin"):
        dsp.spectrum(sine(1.0, 7) + exact_noise(1e-8, 2), tone_bin)


def test_spectrum_refuses_zero_noise():
    with pytest.raises(ValueError, match="below the tone"):
        dsp.spectrum(sine(1.0, 7), 7)
    with pytest.raises(ValueError, match="no tone"):
        dsp.spectrum(np.zeros(N), 7)


def test_noise_floor_just_inside_and_just_past():
    tone_power = 0.5
    inside = sine(1.0, 7) + exact_noise(tone_power * 10 ** -19.9, 6)
    past = sine(1.0, 7) + exact_noise(tone_power * 10 ** -20.1, 6)

    assert dsp.spectrum(inside, 7)["sinad_db"] == pytest.approx(199.0, abs=0.2)
    with pytest.raises(ValueError, match="below the tone"):
        dsp.spectrum(past, 7)


# ---- flicker sequence --------------------------------------------------------

CLOCK = 6.25e6


@pytest.mark.parametrize("count", [4096, 1001])
def test_every_flicker_bin_holds_coefficient_over_k(count):
    coefficient = 2e-9
    sequence = dsp.flicker_sequence(count, coefficient, CLOCK, seed=3)
    powers = dsp.bin_powers(sequence)
    bins = np.arange(1, powers.size)

    assert powers[0] < 1e-30
    assert np.allclose(powers[1:], coefficient / bins, rtol=1e-9, atol=0)
    # one-sided PSD read back at bin k: power over the bin width
    width = CLOCK / count
    assert powers[5] / width == pytest.approx(coefficient / (5 * width), rel=1e-9)
    assert np.var(sequence) == pytest.approx(coefficient * np.sum(1 / bins), rel=1e-9)


def test_band_power_by_hand():
    coefficient, count = 1e-9, 4096
    sequence = dsp.flicker_sequence(count, coefficient, CLOCK, seed=8)
    width = CLOCK / count

    assert dsp.band_power(sequence, CLOCK, 1.0 * width) == pytest.approx(coefficient, rel=1e-9)
    assert dsp.band_power(sequence, CLOCK, 2.5 * width) == pytest.approx(1.5 * coefficient, rel=1e-9)
    hand = coefficient * sum(1 / k for k in range(1, 257))
    assert dsp.band_power(sequence, CLOCK, CLOCK / 16) == pytest.approx(hand, rel=1e-9)


def test_flicker_scales_with_its_coefficient_and_follows_its_seed():
    one = dsp.flicker_sequence(2048, 1e-9, CLOCK, seed=4)
    four = dsp.flicker_sequence(2048, 4e-9, CLOCK, seed=4)
    other = dsp.flicker_sequence(2048, 1e-9, CLOCK, seed=5)

    assert np.allclose(four, 2 * one, rtol=1e-12, atol=0)
    assert np.array_equal(one, dsp.flicker_sequence(2048, 1e-9, CLOCK, seed=4))
    assert not np.allclose(one, other)


@pytest.mark.parametrize("count, coefficient, clock", [
    (1, 1e-9, CLOCK), (2.5, 1e-9, CLOCK), (64, -1e-9, CLOCK), (64, math.nan, CLOCK), (64, 1e-9, 0.0),
], ids=["one_sample", "fractional_count", "negative", "nan", "no_clock"])
def test_flicker_refuses_bad_arguments(count, coefficient, clock):
    with pytest.raises(ValueError):
        dsp.flicker_sequence(count, coefficient, clock, seed=1)


def test_band_power_refuses_bad_input():
    sequence = dsp.flicker_sequence(256, 1e-9, CLOCK, seed=1)
    with pytest.raises(ValueError, match="no bin"):
        dsp.band_power(sequence, CLOCK, 0.5 * CLOCK / 256)
    broken = sequence.copy()
    broken[3] = math.nan
    with pytest.raises(ValueError):
        dsp.band_power(broken, CLOCK, CLOCK / 4)
