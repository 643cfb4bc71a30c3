"""Impulse sensitivity function (Gamma) of the ring: coefficients, noise folding and lock range."""

import math

import numpy as np


# theta is in radians over [0, 2 pi) from p0's falling half-supply crossing. A kick of
# charge dq into the node at theta advances the later edges by Gamma(theta) dq / qmax
# radians ("A General Theory of Phase Noise in Electrical Oscillators", section III).

def _samples(theta, gamma, minimum):
    """theta and gamma as float arrays sorted by theta, checked."""
    theta = np.asarray(theta, dtype=float).ravel()
    gamma = np.asarray(gamma, dtype=float).ravel()
    if theta.size != gamma.size:
        raise ValueError(f"{theta.size} theta samples against {gamma.size} of Gamma")
    if theta.size < minimum:
        raise ValueError(f"{theta.size} samples of Gamma, {minimum} needed at least")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(gamma))):
        raise ValueError("Gamma or theta is not a number")
    if theta.min() < 0 or theta.max() >= 2 * math.pi:
        raise ValueError("theta outside [0, 2 pi)")
    order = np.argsort(theta)
    theta, gamma = theta[order], gamma[order]
    if np.any(np.diff(theta) <= 0):
        raise ValueError("two samples of Gamma at one theta")
    return theta, gamma


def _positive(value, name):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, not {value}")
    return float(value)


# Fourier coefficients

def fourier(theta, gamma, kmax=3):
    """Two-sided coefficients ctilde_0 .. ctilde_kmax of Gamma, complex.

    The samples are fitted in least squares by a constant and the harmonics up to
    order max(kmax, n // 4) for n samples. On a uniform grid the columns are
    orthogonal and the result is the discrete Fourier transform. On a grid that
    is not uniform, the harmonics above kmax that a ring's sharp Gamma carries
    are fitted along rather than leaking into the low ones. A grid too uneven
    for that fit raises ValueError.
    """
    if int(kmax) != kmax or kmax < 0:
        raise ValueError(f"kmax must be a whole number, not {kmax}")
    kmax = int(kmax)
    theta, gamma = _samples(theta, gamma, 2 * kmax + 2)
    order = max(kmax, theta.size // 4)
    harmonics = np.arange(1, order + 1)
    columns = np.hstack([np.ones((theta.size, 1)),
                         np.cos(np.outer(theta, harmonics)),
                         np.sin(np.outer(theta, harmonics))])
    solution, _, rank, _ = np.linalg.lstsq(columns, gamma, rcond=None)
    if rank < columns.shape[1]:
        raise ValueError("theta samples too uneven to fit the harmonics of Gamma")
    cosines, sines = solution[1:order + 1], solution[order + 1:]
    ctilde = np.empty(kmax + 1, dtype=complex)
    ctilde[0] = solution[0]
    ctilde[1:] = (cosines[:kmax] - 1j * sines[:kmax]) / 2
    return ctilde


def one_sided(ctilde):
    """c0 = 2 ctilde_0 and c_k = 2 |ctilde_k|, so Gamma = c0/2 + sum c_k cos(k theta + theta_k)."""
    ctilde = np.asarray(ctilde, dtype=complex).ravel()
    if ctilde.size == 0 or not np.all(np.isfinite(ctilde)):
        raise ValueError("no coefficients of Gamma")
    return np.concatenate([[2 * ctilde[0].real], 2 * np.abs(ctilde[1:])])


def gamma_function(ctilde):
    """Gamma(theta) rebuilt from ctilde_0 .. ctilde_kmax, for phase_from_current."""
    ctilde = np.asarray(ctilde, dtype=complex).ravel()
    if ctilde.size == 0 or not np.all(np.isfinite(ctilde)):
        raise ValueError("no coefficients of Gamma")
    harmonics = np.arange(1, ctilde.size)

    def gamma(theta):
        theta = np.asarray(theta, dtype=float)
        terms = np.exp(1j * np.multiply.outer(theta, harmonics)) @ ctilde[1:]
        return ctilde[0].real + 2 * terms.real
    return gamma


def gamma_rms(theta, gamma):
    """rms of Gamma over the cycle, by the trapezoid rule on the samples closed around 2 pi."""
    theta, gamma = _samples(theta, gamma, 2)
    square = gamma ** 2
    widths = np.diff(np.append(theta, theta[0] + 2 * math.pi))
    area = np.sum((square + np.roll(square, -1)) / 2 * widths)
    return math.sqrt(area / (2 * math.pi))


def htm_row(ctilde, qmax):
    """Phase row of the harmonic transfer matrix, as a dict from k (-kmax .. kmax) to ctilde_k / qmax.

    Entry k shifts current at f - k f0 to the phase rate at f, so a current band
    near -k f0 reaches the carrier through entry k and its mirror near +k f0
    through entry -k, which is the conjugate. This is the row of "Rigorous LTV
    framework: Zadeh's time-varying transfer function and the harmonic transfer
    matrix", step 5. The phase is the phase rate divided by j 2 pi f.
    """
    ctilde = np.asarray(ctilde, dtype=complex).ravel()
    if ctilde.size == 0 or not np.all(np.isfinite(ctilde)):
        raise ValueError("no coefficients of Gamma")
    qmax = _positive(qmax, "qmax")
    row = {0: complex(ctilde[0].real) / qmax}
    for k in range(1, ctilde.size):
        row[k] = complex(ctilde[k]) / qmax
        row[-k] = complex(np.conj(ctilde[k])) / qmax
    return row


# measurements

def gamma_from_shifts(advance_s, period_s, dq_c, qmax_c):
    """Gamma = (2 pi advance / period) * qmax / dq, for advances measured after kicks of dq."""
    advance, period, dq = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                for value in (advance_s, period_s, dq_c)))
    if advance.size == 0:
        raise ValueError("no advances")
    if not (np.all(np.isfinite(advance)) and np.all(np.isfinite(period)) and np.all(np.isfinite(dq))):
        raise ValueError("an advance, period or charge is not a number")
    if np.any(period <= 0) or np.any(dq == 0):
        raise ValueError("a period must be positive and a kick's charge nonzero")
    qmax = _positive(qmax_c, "qmax")
    return 2 * math.pi * advance / period * qmax / dq


def phase_from_current(gamma, current, t, f0, qmax):
    """phi(t) = (1/qmax) * integral from t[0] of Gamma(2 pi f0 tau) i(tau) dtau, in radians.

    gamma is a function of theta (an array) or the coefficients ctilde_0 ..
    ctilde_kmax. t counts from a fall of p0, and the integral is a cumulative
    trapezoid over the samples.
    """
    if not callable(gamma):
        gamma = gamma_function(gamma)
    current = np.asarray(current, dtype=float).ravel()
    t = np.asarray(t, dtype=float).ravel()
    if t.size != current.size or t.size < 2:
        raise ValueError(f"{current.size} current samples against {t.size} times")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise ValueError("a time or current is not a number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("times must increase")
    f0 = _positive(f0, "f0")
    qmax = _positive(qmax, "qmax")
    sensitivity = np.asarray(gamma(np.mod(2 * math.pi * f0 * t, 2 * math.pi)), dtype=float)
    if sensitivity.shape != t.shape or not np.all(np.isfinite(sensitivity)):
        raise ValueError("Gamma gave no number for every sample")
    rate = sensitivity * current
    steps = (rate[1:] + rate[:-1]) / 2 * np.diff(t)
    return np.concatenate([[0.0], np.cumsum(steps)]) / qmax


def tone_phasor(signal, t, f):
    """Complex amplitude A of the tone at f, signal ~ offset + Re(A exp(j 2 pi f t)).

    The offset and the tone are fitted in least squares over the record, which must
    span one period of f at least. Other tones are rejected best when the record
    holds whole periods of them.
    """
    signal = np.asarray(signal, dtype=float).ravel()
    t = np.asarray(t, dtype=float).ravel()
    if t.size != signal.size or t.size < 3:
        raise ValueError(f"{signal.size} signal samples against {t.size} times")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(signal))):
        raise ValueError("a time or sample is not a number")
    f = _positive(f, "f")
    if (t.max() - t.min()) * f < 1:
        raise ValueError("the record is shorter than one period of the tone")
    angle = 2 * math.pi * f * t
    columns = np.column_stack([np.ones_like(t), np.cos(angle), np.sin(angle)])
    (_, cosine, sine), *_ = np.linalg.lstsq(columns, signal, rcond=None)
    return complex(cosine, -sine)


def tone_amplitude(signal, t, f):
    """Amplitude of the tone at f in a sampled signal (see tone_phasor)."""
    return abs(tone_phasor(signal, t, f))


def lock_range_pct(theta, gamma, charge_c, qmax_c, ratio=8):
    """Lock range in percent of f0, 100 * max |q(theta) Gamma(theta)| / (2 pi ratio qmax).

    This is the bound of the NEMIL specification, requirement 2, with the charge
    the switch passes over the cycle in place of a constant q_inj.

    charge_c is the switch's charge per injection sampled at the same theta as
    gamma, or one number for a constant charge.
    """
    theta = np.asarray(theta, dtype=float).ravel()
    gamma = np.asarray(gamma, dtype=float).ravel()
    charge = np.asarray(charge_c, dtype=float)
    if charge.ndim == 0:
        charge = np.full(theta.shape, float(charge))
    charge = charge.ravel()
    if charge.size != theta.size:
        raise ValueError(f"{charge.size} charge samples against {theta.size} theta samples")
    if not np.all(np.isfinite(charge)):
        raise ValueError("a charge is not a number")
    _samples(theta, gamma, 2)
    qmax = _positive(qmax_c, "qmax")
    ratio = _positive(ratio, "ratio")
    return 100 * float(np.max(np.abs(charge * gamma))) / (2 * math.pi * ratio * qmax)
