import math

import numpy as np
import pytest

from nemil import isf

TWO_PI = 2 * math.pi
THETA = np.arange(32) * TWO_PI / 32
F0 = 600e6
QMAX = 20e-15


def spec_gamma(theta):
    return -np.sin(theta) + 0.35 * np.sin(2 * theta) + 0.18 * np.cos(3 * theta) + 0.25


# two-sided coefficients of spec_gamma
SPEC_CTILDE = [0.25, 0.5j, -0.175j, 0.09]


def sideband(gamma, k, current=1e-6, offset=F0 / 100):
    """Phasor of the phase tone at offset from a current tone at k f0 + offset."""
    t = np.arange(200 * 64 + 1) / (64 * F0)
    tone = current * np.cos(TWO_PI * (k * F0 + offset) * t)
    phi = isf.phase_from_current(gamma, tone, t, F0, QMAX)
    return isf.tone_phasor(phi, t, offset)


# figures of the specification

def test_one_sided_coefficients_of_the_specification_gamma():
    ctilde = isf.fourier(THETA, spec_gamma(THETA))
    assert ctilde == pytest.approx(SPEC_CTILDE, abs=1e-12)
    assert isf.one_sided(ctilde) == pytest.approx([0.5, 1.0, 0.35, 0.18], abs=1e-12)


def test_sideband_ratios_follow_the_coefficients():
    a1, a2, a3 = (abs(sideband(spec_gamma, k)) for k in (1, 2, 3))
    assert a1 / a2 == pytest.approx(2.857, rel=0.01)
    assert a1 / a3 == pytest.approx(5.556, rel=0.01)


def test_a_sine_gamma_folds_only_near_f0():
    def sine(theta):
        return -np.sin(theta)
    a1, a2, a3 = (abs(sideband(sine, k)) for k in (1, 2, 3))
    assert a2 < 1e-3 * a1 and a3 < 1e-3 * a1
    row = isf.htm_row(isf.fourier(THETA, sine(THETA)), QMAX)
    assert sorted(row) == [-3, -2, -1, 0, 1, 2, 3]
    assert all(abs(row[k]) < 1e-12 / QMAX for k in (-3, -2, 0, 2, 3))
    assert row[1] == pytest.approx(0.5j / QMAX) and row[-1] == pytest.approx(-0.5j / QMAX)


def test_coefficient_power_equals_the_rms():
    ctilde = isf.fourier(THETA, spec_gamma(THETA))
    power = abs(ctilde[0]) ** 2 + 2 * np.sum(np.abs(ctilde[1:]) ** 2)
    assert isf.gamma_rms(THETA, spec_gamma(THETA)) ** 2 == pytest.approx(power, rel=1e-9)
    assert power == pytest.approx(0.640, abs=5e-4)


# coefficients

def test_uneven_shuffled_samples_with_high_harmonics_give_the_same_coefficients():
    theta = THETA + np.random.default_rng(7).uniform(-0.3, 0.3, 32) * TWO_PI / 32
    theta[0] = 0.01
    gamma = spec_gamma(theta) + 0.3 * np.cos(5 * theta) + 0.2 * np.sin(7 * theta)
    order = np.random.default_rng(8).permutation(32)
    assert isf.fourier(theta[order], gamma[order]) == pytest.approx(SPEC_CTILDE, abs=1e-9)


def test_shifted_and_negated_gamma():
    shifted = isf.fourier(THETA, spec_gamma(THETA + math.pi))
    assert shifted == pytest.approx([0.25, -0.5j, -0.175j, -0.09], abs=1e-12)
    negated = isf.fourier(THETA, -spec_gamma(THETA))
    assert isf.one_sided(negated) == pytest.approx([-0.5, 1.0, 0.35, 0.18], abs=1e-12)


def test_gamma_function_rebuilds_the_samples():
    rebuilt = isf.gamma_function(SPEC_CTILDE)(THETA)
    assert rebuilt == pytest.approx(spec_gamma(THETA), abs=1e-12)


@pytest.mark.parametrize("theta, gamma", [
    (THETA[:7], spec_gamma(THETA[:7])),
    (THETA, np.where(THETA == THETA[5], np.nan, spec_gamma(THETA))),
    (np.append(THETA[:31], THETA[3]), spec_gamma(THETA)),
    (THETA + TWO_PI / 32, spec_gamma(THETA)),
    (THETA - 0.1, spec_gamma(THETA)),
    (THETA, spec_gamma(THETA)[:31]),
    ([], []),
    (np.linspace(1.0, 1.001, 32), np.ones(32)),
])
def test_fourier_of_garbled_samples_fails(theta, gamma):
    with pytest.raises(ValueError):
        isf.fourier(theta, gamma)


@pytest.mark.parametrize("ctilde", [[], [0.25, np.nan]])
def test_coefficients_missing_fail(ctilde):
    for function in (isf.one_sided, isf.gamma_function, lambda c: isf.htm_row(c, QMAX)):
        with pytest.raises(ValueError):
            function(ctilde)


def test_rms_of_sine_and_doubled_gamma():
    assert isf.gamma_rms(THETA, -np.sin(THETA)) == pytest.approx(math.sqrt(0.5), rel=1e-12)
    single = isf.gamma_rms(THETA, spec_gamma(THETA))
    assert isf.gamma_rms(THETA, 2 * spec_gamma(THETA)) == pytest.approx(2 * single, rel=1e-12)


def test_rms_of_garbled_samples_fails():
    with pytest.raises(ValueError):
        isf.gamma_rms(THETA, np.full(32, np.nan))
    with pytest.raises(ValueError):
        isf.gamma_rms(THETA * 2, spec_gamma(THETA))


# transfer row

def test_htm_row_gives_the_phase_of_each_sideband():
    # a tone near +k f0 folds through entry -k
    row = isf.htm_row(isf.fourier(THETA, spec_gamma(THETA)), QMAX)
    omega = TWO_PI * F0 / 100
    for k in (1, 2, 3):
        assert sideband(spec_gamma, k) == pytest.approx(row[-k] * 1e-6 / (1j * omega), rel=0.01)
    with pytest.raises(ValueError):
        isf.htm_row(SPEC_CTILDE, 0.0)


# advances

def test_gamma_from_shifts():
    # 1 ps in 1600 ps after 1 fC into 10 fC
    assert isf.gamma_from_shifts(1e-12, 1600e-12, 1e-15, 10e-15) == pytest.approx(0.0392699, rel=1e-5)
    gamma = isf.gamma_from_shifts([1e-12, -2e-12], 1600e-12, [-2e-15, 2e-15], 10e-15)
    assert gamma == pytest.approx([-0.0196350, -0.0392699], rel=1e-5)


@pytest.mark.parametrize("advance, period, dq, qmax", [
    ([], 1.6e-9, 1e-15, 1e-14), ([np.nan], 1.6e-9, 1e-15, 1e-14), ([1e-12], 0.0, 1e-15, 1e-14),
    ([1e-12], 1.6e-9, 0.0, 1e-14), ([1e-12], 1.6e-9, 1e-15, -1e-14),
    ([1e-12, 2e-12], 1.6e-9, [1e-15, 1e-15, 1e-15], 1e-14),
])
def test_gamma_from_garbled_shifts_fails(advance, period, dq, qmax):
    with pytest.raises(ValueError):
        isf.gamma_from_shifts(advance, period, dq, qmax)


# phase integral and tones

def test_a_short_kick_advances_by_gamma_times_charge():
    # 1 fC in 2 ps at a quarter cycle after the fall, where Gamma = -1
    t = np.arange(8001) * 0.2e-12
    current = np.zeros_like(t)
    current[2079:2089] = 1e-15 / 2e-12
    phi = isf.phase_from_current(lambda theta: -np.sin(theta), current, t, F0, QMAX)
    assert phi[-1] == pytest.approx(-1e-15 / QMAX, rel=1e-3)
    shifted = isf.phase_from_current(lambda theta: np.sin(theta), 2 * current, t, F0, QMAX)
    assert shifted[-1] == pytest.approx(2e-15 / QMAX, rel=1e-3)


@pytest.mark.parametrize("current, t", [
    ([], []), ([1.0, 2.0], [0.0, 1e-9, 2e-9]), ([1.0, np.nan], [0.0, 1e-9]), ([1.0, 2.0], [1e-9, 0.0]),
])
def test_phase_of_a_garbled_current_fails(current, t):
    with pytest.raises(ValueError):
        isf.phase_from_current(spec_gamma, current, t, F0, QMAX)


def test_tone_amplitude_and_phase():
    t = np.arange(4000) * 1e-9
    signal = 0.3 * np.cos(TWO_PI * 1e6 * t + 1.0) + 0.1 * np.cos(TWO_PI * 3e6 * t) + 2.0
    assert isf.tone_amplitude(signal, t, 1e6) == pytest.approx(0.3, rel=1e-9)
    assert isf.tone_phasor(signal, t, 1e6) == pytest.approx(0.3 * np.exp(1j), rel=1e-9)
    assert isf.tone_amplitude(signal, t, 3e6) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("signal, t, f", [
    ([], [], 1e6), ([1.0] * 4, [0.0, 1e-6, 2e-6], 1e6), ([1.0, np.nan, 1.0], [0.0, 1e-6, 2e-6], 1e6),
    ([1.0, 2.0, 1.0], [0.0, 1e-7, 2e-7], 1e6), ([1.0, 2.0, 1.0], [0.0, 1e-6, 2e-6], 0.0),
])
def test_tone_of_a_garbled_signal_fails(signal, t, f):
    with pytest.raises(ValueError):
        isf.tone_amplitude(signal, t, f)


# lock range

def test_lock_range_of_a_constant_charge():
    # q = 0.1 * 2 pi 8 qmax against max |Gamma| = 1 gives 10 %
    charge = 0.1 * TWO_PI * 8 * QMAX
    assert isf.lock_range_pct(THETA, -np.sin(THETA), charge, QMAX) == pytest.approx(10.0, rel=1e-12)
    assert isf.lock_range_pct(THETA, -np.sin(THETA), 2 * charge, QMAX, ratio=4) == pytest.approx(40.0)


def test_lock_range_takes_the_largest_product_in_either_order():
    theta, gamma = [0.5, 2.0, 4.0], [0.5, -1.0, 0.2]
    unit = TWO_PI * 8 * QMAX / 100
    assert isf.lock_range_pct(theta, gamma, [3 * unit, unit, unit], QMAX) == pytest.approx(1.5)
    assert isf.lock_range_pct(theta, gamma, [unit, 3 * unit, unit], QMAX) == pytest.approx(3.0)


@pytest.mark.parametrize("theta, gamma, charge, ratio", [
    ([0.5, 2.0], [1.0, 1.0], [1e-15], 8), ([0.5, 2.0], [1.0, 1.0], [1e-15, np.nan], 8),
    ([0.5, 7.0], [1.0, 1.0], 1e-15, 8), ([0.5, 2.0], [1.0, 1.0], 1e-15, 0), ([], [], 1e-15, 8),
])
def test_lock_range_of_garbled_samples_fails(theta, gamma, charge, ratio):
    with pytest.raises(ValueError):
        isf.lock_range_pct(theta, gamma, charge, QMAX, ratio)
