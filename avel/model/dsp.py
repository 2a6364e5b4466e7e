# ==============================================================================
# dsp.py    decimator, spectrum and 1/f synthesis
# ==============================================================================

import math

import numpy as np

POINTS         = 1024
CODE_MAX       = 8

# A tone alone still leaves the rounding noise of the transform, near 300 dB
# down, so noise this far below the tone counts as none.
NOISE_FLOOR_DB = 200.0


# ---- decimator ---------------------------------------------------------------

def check_codes(codes):
    codes = np.asarray(codes)
    if codes.ndim != 2 or codes.shape[1] < 1:
        raise ValueError(f"codes must be conversions x OSR, not of shape {codes.shape}")
    if codes.dtype.kind not in "iu":
        raise ValueError(f"codes must be whole numbers, not {codes.dtype}")
    if codes.size and (codes.min() < 0 or codes.max() > CODE_MAX):
        raise ValueError(f"codes must lie in 0 .. {CODE_MAX}")
    return codes.astype(np.int64)


def decimate(codes):
    """Cascade of two integrators over each conversion, read before the reset."""
    codes = check_codes(codes)
    first = np.zeros(codes.shape[0], dtype=np.int64)
    second = np.zeros(codes.shape[0], dtype=np.int64)
    for cycle in range(codes.shape[1]):
        first += codes[:, cycle]
        second += first
    return second


def direct_sum(codes):
    """D = sum over n of (N - n) code(n), the decimator written out."""
    codes = check_codes(codes)
    length = codes.shape[1]
    weights = length - np.arange(length, dtype=np.int64)
    return codes @ weights


# ---- spectrum ----------------------------------------------------------------

def bin_powers(samples):
    """Power of every bin 0 .. N/2 of a real sequence, so that the bins sum to its mean square."""
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    powers = np.abs(np.fft.rfft(samples)) ** 2 / length ** 2
    powers[1:] *= 2
    if length % 2 == 0:
        powers[-1] /= 2
    return powers


def spectrum(samples, tone_bin):
    """SINAD and SFDR in dB of 1024 decimated samples, rectangular window, tone in one bin."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size != POINTS:
        raise ValueError(f"the spectrum takes {POINTS} samples, not {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a sample is not finite")
    if isinstance(tone_bin, bool) or not isinstance(tone_bin, (int, np.integer)):
        raise ValueError(f"tone bin {tone_bin!r} is not a whole number")
    if not 1 <= tone_bin < POINTS // 2:
        raise ValueError(f"tone bin {tone_bin} is outside 1 .. {POINTS // 2 - 1}")

    powers = bin_powers(samples)
    tone = powers[tone_bin]
    others = np.delete(powers[1:], tone_bin - 1)
    if tone <= 0:
        raise ValueError(f"bin {tone_bin} holds no tone")
    if others.sum() <= tone * 10 ** (-NOISE_FLOOR_DB / 10):
        raise ValueError(f"the noise is over {NOISE_FLOOR_DB:g} dB below the tone, which leaves SINAD undefined")
    return {
        "sinad_db": 10 * math.log10(tone / others.sum()),
        "sfdr_db":  10 * math.log10(tone / others.max()),
    }


# ---- flicker noise -----------------------------------------------------------

def flicker_sequence(count, coefficient, clock_hz, seed):
    """count samples at clock_hz whose one-sided PSD is coefficient / f (V^2/Hz).

    Every bin k holds exactly the power coefficient / k of its band, with a
    random phase, and the DC bin is zero.
    """
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise ValueError(f"sample count {count!r} must be a whole number of at least 2")
    if not (math.isfinite(coefficient) and coefficient >= 0):
        raise ValueError(f"flicker coefficient {coefficient!r} must be finite and not negative")
    if not (math.isfinite(clock_hz) and clock_hz > 0):
        raise ValueError(f"clock {clock_hz!r} must be finite and positive")

    rng = np.random.Generator(np.random.PCG64(seed))
    bins = np.arange(1, count // 2 + 1)
    phases = rng.uniform(0, 2 * np.pi, bins.size)
    amplitudes = np.sqrt(2 * coefficient / bins)

    # The Nyquist bin of an even count is real, so it takes the whole band
    # power as a cosine of random sign.
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[1:] = amplitudes * count / 2 * np.exp(1j * phases)
    if count % 2 == 0:
        spectrum[-1] = math.sqrt(coefficient / bins[-1]) * count * math.copysign(1, math.cos(phases[-1]))
    return np.fft.irfft(spectrum, n=count)


def band_power(sequence, clock_hz, f_high):
    """Power of the bins 1 .. f_high of a sequence sampled at clock_hz (V^2)."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or sequence.size < 2 or not np.all(np.isfinite(sequence)):
        raise ValueError("the sequence must be a finite one-dimensional array of at least 2 samples")
    if not (math.isfinite(clock_hz) and clock_hz > 0 and math.isfinite(f_high) and f_high > 0):
        raise ValueError("clock and band edge must be finite and positive")

    last = int(math.floor(f_high * sequence.size / clock_hz + 1e-9))
    if last < 1:
        raise ValueError(f"the band up to {f_high} Hz holds no bin")
    return float(bin_powers(sequence)[1:last + 1].sum())
