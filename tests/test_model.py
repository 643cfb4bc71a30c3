"""The edge-by-edge model: injection, noise, measurements, and one run with the controller."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from nemil import model
from nemil.deck import BenchError
from nemil.plan import read_plan

CASES = Path(__file__).resolve().parent / "cases"
TREF = model.TREF_PS


@pytest.fixture(scope="module")
def plan():
    return read_plan(CASES / "model_plan_tt.txt")


# injection

def test_window_interpolates_inside_and_tails_off_later():
    window = model.WindowInjection([-200, -100, 0], [0.0, 10.0, 40.0])
    assert window.advance_ps(-50) == pytest.approx(25.0)
    assert window.advance_ps(-150) == pytest.approx(5.0)
    # nearer the fall than the window: held
    assert window.advance_ps(100) == pytest.approx(40.0)
    # later than the window: down to zero over 50 ps
    unit = model.WindowInjection([-200, -100, 0], [4.0, 10.0, 40.0])
    assert unit.advance_ps(-225) == pytest.approx(2.0)
    assert unit.advance_ps(-300) == 0.0


def test_window_scale_and_slope():
    window = model.WindowInjection([-200, -100, 0], [0.0, 10.0, 40.0], scale=2)
    assert window.advance_ps(-100) == pytest.approx(20.0)
    assert window.slope_at(30.0) == pytest.approx(0.6)
    assert window.slope_at(10.0) == pytest.approx(0.2)
    with pytest.raises(BenchError):
        window.slope_at(100.0)


@pytest.mark.parametrize("tau, shift", [
    ([-100, 0], [1.0, 2.0]),
    ([-100, -100, 0], [1.0, 2.0, 3.0]),
    ([-200, -100, 0], [1.0, float("nan"), 3.0]),
    ([-200, -100, 0], [1.0, 2.0]),
])
def test_window_refuses_bad_points(tau, shift):
    with pytest.raises(BenchError):
        model.WindowInjection(tau, shift)


def test_window_from_plan(plan):
    window = model.WindowInjection.from_plan(plan)
    assert window.tau.size == 6
    assert window.advance_ps(plan["phase_tau_ps_3"]) == pytest.approx(plan["phase_shift_ps_3"])


def test_isf_advance_of_a_flat_isf_is_charge_times_width():
    theta = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    # Gamma 0.5 everywhere, 2 qmax a radian: T / (2 pi) * 0.5 * 2 * (2 pi w / T) = w
    injection = model.IsfInjection(theta, np.full(64, 0.5), np.full(64, 2.0), 1.0, 1600.0, 100.0)
    assert injection.advance_ps(-300) == pytest.approx(100.0, rel=1e-3)
    assert injection.advance_ps(150) == pytest.approx(100.0, rel=1e-3)


def test_isf_follows_the_sign_conventions():
    theta = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    # charge pulled out just before the fall, where Gamma is negative: an advance
    gamma = -np.cos(theta)
    rate = np.where(theta > 1.5 * np.pi, -1.0, 0.0)
    injection = model.IsfInjection(theta, gamma, rate, 1.0, 1600.0, 50.0)
    # a pulse 100 ps before the fall sits at theta = 2 pi - 0.39
    assert injection.advance_ps(100) > 0
    # and one 300 ps after the fall, with p0 low, does nothing
    assert injection.advance_ps(-300) == pytest.approx(0.0, abs=1e-9)


def test_isf_scale_is_fitted_to_the_window():
    theta, gamma, rate, qmax = model.synthetic_isf(3)
    raw = model.IsfInjection(theta, gamma, rate, qmax, 1667.0, 100.0)
    taus = np.array([-300.0, -200.0, -100.0, 0.0])
    window = model.WindowInjection(taus, [2.5 * raw.advance_ps(tau) for tau in taus])
    fitted = model.IsfInjection(theta, gamma, rate, qmax, 1667.0, 100.0, window)
    assert fitted.scale == pytest.approx(2.5)
    assert fitted.residual_rms_ps == pytest.approx(0.0, abs=1e-9)
    assert fitted.advance_ps(-150) == pytest.approx(2.5 * raw.advance_ps(-150))


def test_synthetic_isf_advances_on_the_fall_and_delays_on_the_rise():
    theta, gamma, rate, qmax = model.synthetic_isf(3)
    injection = model.IsfInjection(theta, gamma, rate, qmax, 1600.0, 100.0)
    assert injection.advance_ps(50) > 0
    # pulse 900 ps after the fall, just after p0's rise at 800 ps
    assert injection.advance_ps(-900) < 0
    assert abs(injection.advance_ps(-400)) < 0.05 * injection.advance_ps(50)


@pytest.mark.parametrize("change", [
    {"theta": np.linspace(0, 7, 16)},
    {"gamma": np.full(15, 1.0)},
    {"qmax": 0.0},
    {"width": 2000.0},
])
def test_isf_refuses_bad_input(change):
    values = {"theta": np.linspace(0, 6, 16), "gamma": np.ones(16), "rate": np.ones(16),
              "qmax": 1.0, "period": 1600.0, "width": 100.0}
    values.update(change)
    with pytest.raises(BenchError):
        model.IsfInjection(values["theta"], values["gamma"], values["rate"], values["qmax"],
                           values["period"], values["width"])


# noise

def test_flicker_periods_have_the_asked_density():
    rng = np.random.default_rng(3)
    period = 1666.0
    h = 1e-10
    count = 1 << 16
    deviation = model.flicker_periods(rng, count, period, h) / period
    frequency = np.fft.rfftfreq(count, period * 1e-12)
    density = 2 * period * 1e-12 / count * np.abs(np.fft.rfft(deviation)) ** 2
    for low in (1e6, 1e7, 1e8):
        band = (frequency >= low) & (frequency < 2 * low)
        assert np.mean(density[band] * frequency[band]) / h == pytest.approx(1.0, rel=0.25)
    assert not np.any(model.flicker_periods(rng, 100, period, 0.0))


# the edge model with fixed codes

def test_free_ring_falls_once_a_period(plan):
    edges = model.EdgeModel(plan, model.WindowInjection.from_plan(plan), cycles=8)
    fine = plan["fine_start"] + 3
    for _ in range(6):
        edges.edge(fine, plan["dly_predicted"], pulse=False, arm=False)
    periods = np.diff(edges.falls[-20:])
    expected = plan["period_ref_ps"] + plan["period_slope_ps"] * 3
    assert periods == pytest.approx(np.full(periods.size, expected))


def test_a_pulse_moves_the_later_falls_by_its_advance(plan):
    window = model.WindowInjection.from_plan(plan)
    free = model.EdgeModel(plan, window, cycles=4)
    pulsed = model.EdgeModel(plan, window, cycles=4)
    free.edge(plan["fine_start"], plan["dly_predicted"], pulse=False, arm=False)
    pulsed.edge(plan["fine_start"], plan["dly_predicted"], pulse=True, arm=False)
    tau = pulsed.record["tau_ps"][0]
    # started at the lock phase, the pulse comes lock_phase after the fall
    assert tau == pytest.approx(-plan["lock_phase_deg"] / 360 * plan["period_ref_ps"], abs=0.01)
    shift = pulsed.record["shift_ps"][0]
    assert shift == pytest.approx(window.advance_ps(tau))
    assert free.t_next - pulsed.t_next == pytest.approx(shift)


def test_detector_reads_early_when_the_divided_edge_leads(plan):
    window = model.WindowInjection.from_plan(plan)
    signs = []
    for dly_change in (-10, 10):
        edges = model.EdgeModel(plan, window, cycles=4)
        signs.append(edges.edge(plan["fine_start"], plan["dly_predicted"] + dly_change,
                                pulse=True, arm=False))
    # a trim 10 codes short puts ref_pd early, so the divided edge comes late
    assert signs == [False, True]


def test_reference_step_and_jitter(plan):
    window = model.WindowInjection.from_plan(plan)
    quiet = model.EdgeModel(plan, window, cycles=8, step_edge=3, step_ps=50.0)
    noisy = model.EdgeModel(plan, window, model.Noise(ref_ps=1.0, seed=5), cycles=8)
    for _ in range(4):
        quiet.edge(plan["fine_start"], 0, pulse=False, arm=False)
        noisy.edge(plan["fine_start"], 0, pulse=False, arm=False)
    assert np.diff(quiet.record["ref_ps"]) == pytest.approx([TREF, TREF + 50, TREF])
    assert np.std(np.diff(noisy.record["ref_ps"]) - TREF) > 0.1
    slower = model.EdgeModel(plan, window, cycles=4, tref_ps=20000.0)
    for _ in range(3):
        slower.edge(plan["fine_start"], 0, pulse=False, arm=False)
    assert np.diff(slower.record["ref_ps"]) == pytest.approx([20000.0, 20000.0])


# step rows and the model error

def _record(edges, out0_ps, step_edge, step_ps):
    """A record whose p0 fall comes out0_ps[k] after each reference edge."""
    ref = np.arange(1, edges + 1) * TREF + np.where(np.arange(1, edges + 1) >= step_edge, step_ps, 0)
    falls = []
    for time, offset in zip(ref, out0_ps):
        falls.extend(time + offset + 1667 * np.arange(8))
    return {"edge": list(range(1, edges + 1)), "ref_ps": list(ref), "falls_ps": falls,
            "div_rises_ps": list(ref + np.asarray(out0_ps) + 600), "pd_ps": list(ref + 600),
            "fine": [70] * edges, "dly": [80] * edges}


def test_step_rows_read_the_step_off_the_held_mean():
    offsets = np.full(40, 300.0)
    offsets[:19] += np.tile([1.0, -1.0], 10)[:19]
    offsets[19:] -= 50 - 4 * np.arange(21)
    rows = model.step_rows(_record(40, offsets, 20, 50.0))
    assert len(rows) == 16
    mean = np.mean(offsets[9:19])
    assert rows[0]["out0_ps"] == pytest.approx(offsets[19] - mean)
    assert rows[0]["out0_ps"] == pytest.approx(-50.0, abs=0.2)
    assert rows[3]["out0_ps"] == pytest.approx(-38.0, abs=0.2)
    assert rows[0]["div_ps"] == pytest.approx(rows[0]["out0_ps"])


def test_step_rows_need_the_whole_record():
    with pytest.raises(ValueError):
        model.step_rows(_record(30, np.full(30, 300.0), 20, 50.0))


def test_model_error_is_the_worst_difference_in_either_order():
    model_rows = [{"cycle": 1, "out0_ps": -50.0}, {"cycle": 2, "out0_ps": -45.0},
                  {"cycle": 3, "out0_ps": -40.0}]
    transistor = [{"cycle": 1, "out0_ps": -51.0}, {"cycle": 2, "out0_ps": -42.0}]
    assert model.model_error_pct(model_rows, transistor) == pytest.approx(6.0)
    assert model.model_error_pct(transistor, model_rows) == pytest.approx(6.0)
    swapped = [{"cycle": 1, "out0_ps": -47.0}, {"cycle": 2, "out0_ps": -46.0}]
    assert model.model_error_pct(model_rows, swapped) == pytest.approx(6.0)
    assert model.model_error_pct(model_rows, transistor, step_ps=100) == pytest.approx(3.0)


@pytest.mark.parametrize("transistor, step", [
    ([{"cycle": 9, "out0_ps": -50.0}], 50.0),
    ([{"cycle": 1, "out0_ps": float("nan")}], 50.0),
    ([{"cycle": 1, "out0_ps": -50.0}], 0.0),
])
def test_model_error_refuses_bad_rows(transistor, step):
    with pytest.raises(ValueError):
        model.model_error_pct([{"cycle": 1, "out0_ps": -50.0}], transistor, step)


def test_transistor_rows_are_read(tmp_path):
    rows = model.read_step_rows(CASES / "model_step_tt.csv")
    assert [row["cycle"] for row in rows] == [1, 2]
    assert rows[0]["out0_ps"] == pytest.approx(-51.3749)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("cycle,time_ns,out0_ps\n1,2.0\n")
    with pytest.raises(ValueError):
        model.read_step_rows(garbled)
    with pytest.raises(OSError):
        model.read_step_rows(tmp_path / "missing.csv")


# spur, jitter and bandwidth

def _edges(count, tones, period=TREF / 8):
    """Edge times with a phase modulation sum(peak * cos(2 pi f t)) in radians."""
    times = np.arange(count) * period
    phase = sum(peak * np.cos(2 * np.pi * frequency * times * 1e-12) for frequency, peak in tones)
    return times + phase / (2 * np.pi) * period


def test_spur_of_a_known_phase_modulation():
    fref = 1e12 / TREF
    times = _edges(8 * 512, [(fref, 0.01)])
    assert model.pm_spur_dbc(times, fref) == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert model.pm_spur_dbc(times, fref / 8) < -100


def test_reference_spur_picks_the_larger_in_either_order():
    fref = 1e12 / TREF
    levels, worst = model.reference_spur(_edges(8 * 512, [(fref, 0.01), (fref / 8, 0.002)]))
    assert worst == "fref"
    assert levels["fref"] == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert levels["gate"] == pytest.approx(20 * math.log10(0.001), abs=0.05)
    levels, worst = model.reference_spur(_edges(8 * 512, [(fref, 0.002), (fref / 8, 0.01)]))
    assert worst == "gate"
    assert levels["gate"] == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_spur_refuses_short_or_garbled_trains():
    with pytest.raises(ValueError):
        model.reference_spur(_edges(40, []))
    times = _edges(8 * 64, [])
    times[10] = float("nan")
    with pytest.raises(ValueError):
        model.reference_spur(times)


def test_jitter_of_a_known_tone_inside_and_outside_the_band():
    period = TREF / 8
    count = 8 * 8192
    times = np.arange(count) * period
    span = count * period * 1e-12
    inside = round(1e6 * span) / span
    outside = round(100e6 * span) / span
    error = 3.0 * np.sin(2 * np.pi * inside * times * 1e-12)
    assert model.integrated_jitter_ps(times + error) == pytest.approx(3 / math.sqrt(2), rel=1e-3)
    error = 3.0 * np.sin(2 * np.pi * outside * times * 1e-12)
    assert model.integrated_jitter_ps(times + error) < 0.01


def test_jitter_splits_lines_from_the_rest():
    period = TREF / 8
    count = 8 * 8192
    rng = np.random.default_rng(7)
    times = np.arange(count) * period
    line = 1e12 / TREF / 16
    times = times + 2.0 * np.cos(2 * np.pi * 3 * line * times * 1e-12)
    times = times + rng.standard_normal(count) * 0.5
    total, lines, rest = model.integrated_jitter_ps(times, line_hz=line)
    assert lines == pytest.approx(math.sqrt(2), rel=0.02)
    # white noise of 0.5 ps, an eighth of it in 10 kHz to 37.5 MHz of the 300 MHz Nyquist band
    assert rest == pytest.approx(0.5 * math.sqrt(37.5 / 300), rel=0.05)
    assert total ** 2 == pytest.approx(lines ** 2 + rest ** 2)


def test_jitter_refuses_a_short_record():
    with pytest.raises(ValueError):
        model.integrated_jitter_ps(np.arange(8 * 1000) * TREF / 8)


@pytest.mark.parametrize("sign", [1, -1])
def test_bandwidth_of_a_known_first_order_response(sign):
    tau = 400.0
    times = np.arange(0, 6000, 13.333)
    values = 70 + sign * 2 * np.where(times >= 1000, 1 - np.exp(-(times - 1000) / tau), 0)
    bandwidth, fitted, change = model.first_order_bandwidth_mhz(times, values, 1000, 0.2)
    assert fitted == pytest.approx(tau, rel=0.02)
    assert bandwidth == pytest.approx(1e3 / (2 * np.pi * tau), rel=0.02)
    assert change == pytest.approx(sign * 2, rel=0.02)


def test_bandwidth_refuses_a_flat_or_short_response():
    times = np.arange(0, 2000, 10.0)
    with pytest.raises(ValueError):
        model.first_order_bandwidth_mhz(times, np.full(times.size, 70.0), 1000)
    with pytest.raises(ValueError):
        model.first_order_bandwidth_mhz(times[:3], np.arange(3.0), 10)


def test_lock_side_and_spread(plan):
    period = plan["period_ref_ps"]
    record = {"edge": list(range(1, 9)), "pulse": [1] * 8}
    record["tau_ps"] = [-0.1 * period] * 8
    assert model.lock_side(record, plan, 1)[0] == "falling"
    record["tau_ps"] = [-0.55 * period] * 8
    assert model.lock_side(record, plan, 1)[0] == "rising"
    record["tau_ps"] = list(np.linspace(-0.7, 0.2, 8) * period)
    assert model.lock_side(record, plan, 1)[0] == "none"


# the controller in the model

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_controller_locks_in_the_model_at_tt(plan, tmp_path):
    cycles = 320
    results = model.run(plan, model.Noise.none(), {
        "name": "lock", "cycles": cycles, "setting": "reset",
        "start_deg": plan["start_target_deg"]}, tmp_path)
    lock = model.lock_figures(results, cycles - model.LOCK_WINDOW + 1, plan["lag_codes"])
    assert lock["locked"] == 1, lock
    assert model.lock_side(results, plan, cycles - 64)[0] == "falling"

    rows, _ = model.step_case(plan, tmp_path)
    transistor = model.read_step_rows(CASES / "model_step_tt.csv")
    assert model.model_error_pct(rows, transistor) < 20


# analytic jitter of the locked ring

def test_recovery_decay_of_a_geometric_recovery():
    rows = [{"cycle": k, "out0_ps": -50 * 0.9 ** (k - 1)} for k in range(1, 17)]
    assert model.recovery_decay(rows) == pytest.approx(0.9, rel=1e-9)


def test_recovery_decay_rejects_a_sign_change_and_short_records():
    rows = [{"cycle": k, "out0_ps": -50 * 0.5 ** k + 1} for k in range(1, 17)]
    with pytest.raises(ValueError):
        model.recovery_decay(rows)
    with pytest.raises(ValueError):
        model.recovery_decay(rows[:3])


def test_injected_jitter_of_white_phase_noise_matches_its_closed_form():
    # With almost no error left after a cycle the transfer is |1 - 1/z|^2 = 2 - 2 cos x.
    level, fref, f0 = 1e-12, 75e6, 600e6
    low, high = 10e3, 37.5e6
    offsets = np.array([1e3, 1e9])
    x = 2 * np.pi / fref
    variance = 2 * level * (2 * (high - low) - 2 / x * (np.sin(x * high) - np.sin(x * low)))
    expected = np.sqrt(variance) / (2 * np.pi * f0) * 1e12
    got = model.injected_jitter_ps(offsets, [level, level], f0, 1e-9, fref, points=200000)
    assert got == pytest.approx(expected, rel=1e-4)


def test_injected_jitter_of_the_reference_alone():
    got = model.injected_jitter_ps([1e3, 1e9], [0.0, 0.0], 600e6, 0.5, 75e6, ref_ps=1.0)
    assert got == pytest.approx(np.sqrt(1 / 3), rel=1e-9)


def test_injected_jitter_falls_as_injection_gets_stronger():
    offsets = np.geomspace(1e3, 1e9, 61)
    level = 1e-8 * (1e6 / offsets) ** 2
    weak = model.injected_jitter_ps(offsets, level, 600e6, 0.95, 75e6)
    strong = model.injected_jitter_ps(offsets, level, 600e6, 0.8, 75e6)
    assert strong < weak
    # white frequency noise well inside the band: the power goes as 1 / (1 - decay)
    assert (weak / strong) ** 2 == pytest.approx(4.0, rel=0.1)


@pytest.mark.parametrize("change", [{"decay": 1.0}, {"decay": 0.0}, {"fref_hz": -1.0},
                                    {"band_hz": (1e3, 37.5e6)}, {"band_hz": (10e3, 40e6)}])
def test_injected_jitter_rejects_bad_input(change):
    arguments = {"offsets_hz": [1e4, 1e9], "level": [1e-10, 1e-20], "f0_hz": 600e6,
                 "decay": 0.9, "fref_hz": 75e6}
    arguments.update(change)
    with pytest.raises(ValueError):
        model.injected_jitter_ps(**arguments)


def test_injected_jitter_rejects_garbled_levels():
    with pytest.raises(ValueError):
        model.injected_jitter_ps([1e3, 1e9], [1e-10, float("nan")], 600e6, 0.9, 75e6)
    with pytest.raises(ValueError):
        model.injected_jitter_ps([1e3, 1e6, 1e9], [1e-10, 1e-12], 600e6, 0.9, 75e6)
