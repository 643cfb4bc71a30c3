"""Edge-by-edge model of the injection-locked ring, run with the controller RTL in cocotb."""

import argparse
import json
import math
import resource
import shutil
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from nemil.deck import ROOT, BenchError, format_figure
from nemil.loopmeas import write_step_csv
from nemil.plan import TREF, read_plan

TREF_PS = TREF * 1e12

# divider restart, as in the settling run's ring model
CAPTURE_PS = 20.0
# advance of a pulse later than the measured window, falling to zero over this span
WINDOW_TAIL_PS = 50.0

# Timeline of the transistor run: the reference steps at edge 20 (19 edges on
# time: start-up and ten held cycles), and 16 cycles of recovery are compared.
STEP_EDGE = 20
STEP_PS = 50.0
HELD_CYCLES = 10
RECOVERY_CYCLES = 16

# locked runs
LOCK_CYCLES = 400
LOCK_WINDOW = 32
SETTLE_CYCLES = 240
SPUR_CYCLES = 512
TRACK_CYCLES = 640
TRACK_STEP_LSB = 2
RJ_CYCLES = 8192
RJ_BAND_HZ = (10e3, 37.5e6)
# the gating and the fine dither repeat within 16 reference cycles in steady lock
RJ_LINE_CYCLES = 16
R17_SLOPES = (0.1, 0.2, 0.3)
R17_CYCLES = 800
R17_START_LSB = 2
R10_OFFSETS_PCT = (1.0, -1.0, 0.2, -0.2)
R10_CYCLES = 600

SETTINGS = {
    # the transistor run's controller: tracking gear from the start, one pull cycle
    "tracking": {"START_TRACKING": 1, "PULL_CYCLES": 1},
    "reset": {"START_TRACKING": 0, "PULL_CYCLES": 4},
}


# injection

class WindowInjection:
    """Advance of p0 from the plan's measured phase window.

    tau is the time from the pulse centre to p0's natural fall (negative: the
    pulse comes after the fall). Inside the window the advance is linear
    between the measured pulses. A pulse later than the window gets an advance
    that falls to zero over WINDOW_TAIL_PS, and one nearer the fall than the
    window's last pulse holds that pulse's advance, as in the settling run's
    ring model. scale multiplies every advance.
    """

    def __init__(self, tau_ps, shift_ps, scale=1.0):
        tau = np.asarray(tau_ps, dtype=float)
        shift = np.asarray(shift_ps, dtype=float)
        if tau.ndim != 1 or tau.size < 3 or tau.size != shift.size:
            raise BenchError("the phase window needs three points or more, as many taus as shifts")
        if not (np.all(np.isfinite(tau)) and np.all(np.isfinite(shift))):
            raise BenchError("the phase window holds a value that is not a number")
        order = np.argsort(tau)
        self.tau = tau[order]
        self.shift = shift[order] * scale
        if np.any(np.diff(self.tau) <= 0):
            raise BenchError("two pulses of the phase window share one tau")
        self.scale = scale

    @classmethod
    def from_plan(cls, plan, scale=1.0):
        count = int(plan["phase_points"])
        return cls([plan[f"phase_tau_ps_{k}"] for k in range(count)],
                   [plan[f"phase_shift_ps_{k}"] for k in range(count)], scale)

    def advance_ps(self, tau_ps):
        tau = float(tau_ps)
        first = self.tau[0]
        if tau <= first - WINDOW_TAIL_PS:
            return 0.0
        if tau < first:
            return float(self.shift[0] * (tau - first + WINDOW_TAIL_PS) / WINDOW_TAIL_PS)
        return float(np.interp(tau, self.tau, self.shift))

    def slope_at(self, advance_ps):
        """Slope (ps of advance a ps of lateness) where the window's falling side gives advance_ps."""
        for k in range(self.tau.size - 1):
            low, high = self.shift[k], self.shift[k + 1]
            if low <= advance_ps <= high and high > low:
                return float((high - low) / (self.tau[k + 1] - self.tau[k]))
        raise BenchError(f"an advance of {advance_ps:.2f} ps lies outside the phase window")

    def spec(self):
        return {"kind": "window", "tau_ps": self.tau.tolist(), "shift_ps": self.shift.tolist()}


class IsfInjection:
    """Advance of p0 from the ISF and the switch's charge over the pulse.

    theta is the ring phase in radians after p0's falling half-supply
    crossing, gamma the ISF there, and charge_rate the charge that the closed
    switch moves into p0 a radian of phase (coulomb, negative when it pulls p0
    down). For a pulse of width_ps centred at theta_c the advance is

        T / (2 pi) * integral over the pulse of gamma(theta) charge_rate(theta) dtheta / qmax

    times one scale factor, which is fitted to the measured window when one
    is given (the fit's rms and worst residual are kept).
    """

    GRID = 2048

    def __init__(self, theta, gamma, charge_rate, qmax, period_ps, width_ps, window=None):
        theta = np.asarray(theta, dtype=float)
        gamma = np.asarray(gamma, dtype=float)
        rate = np.asarray(charge_rate, dtype=float)
        if theta.ndim != 1 or theta.size < 8 or gamma.shape != theta.shape or rate.shape != theta.shape:
            raise BenchError("the ISF needs eight points or more, with gamma and charge on the same theta")
        if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(gamma)) and np.all(np.isfinite(rate))):
            raise BenchError("the ISF or the charge holds a value that is not a number")
        if np.any(np.diff(theta) <= 0) or theta[0] < 0 or theta[-1] >= 2 * np.pi:
            raise BenchError("theta must rise within [0, 2 pi)")
        if qmax <= 0 or period_ps <= 0 or not 0 < width_ps < period_ps:
            raise BenchError("qmax and the period must be positive, the pulse shorter than a period")
        self.period_ps = float(period_ps)
        self.width_ps = float(width_ps)
        self.qmax = float(qmax)

        # cumulative integral of gamma * charge_rate over three turns, on a fine grid
        grid = np.linspace(0, 2 * np.pi, self.GRID, endpoint=False)
        wrapped_theta = np.concatenate([theta - 2 * np.pi, theta, theta + 2 * np.pi])
        product = gamma * rate
        density = np.interp(grid, wrapped_theta, np.tile(product, 3))
        step = 2 * np.pi / self.GRID
        turn = np.concatenate([[0.0], np.cumsum(density) * step])
        self._grid = np.concatenate([grid - 2 * np.pi, grid, grid + 2 * np.pi, [4 * np.pi]])
        total = turn[-1]
        self._cumulative = np.concatenate([turn[:-1] - total, turn[:-1], turn[:-1] + total,
                                           [2 * total]])
        self.scale = 1.0
        self.residual_rms_ps = float("nan")
        self.residual_worst_ps = float("nan")
        if window is not None:
            self.fit(window)

    def _raw(self, tau_ps):
        centre = (-2 * np.pi * np.asarray(tau_ps, dtype=float) / self.period_ps) % (2 * np.pi)
        half = np.pi * self.width_ps / self.period_ps
        upper = np.interp(centre + half, self._grid, self._cumulative)
        lower = np.interp(centre - half, self._grid, self._cumulative)
        return self.period_ps / (2 * np.pi) * (upper - lower) / self.qmax

    def fit(self, window):
        raw = self._raw(window.tau)
        norm = float(np.dot(raw, raw))
        if norm == 0:
            raise BenchError("the ISF gives no advance anywhere in the measured window")
        self.scale = float(np.dot(raw, window.shift) / norm)
        residual = self.scale * raw - window.shift
        self.residual_rms_ps = float(np.sqrt(np.mean(residual ** 2)))
        self.residual_worst_ps = float(np.max(np.abs(residual)))

    def advance_ps(self, tau_ps):
        return float(self.scale * self._raw(tau_ps))

    def spec(self):
        tau = np.linspace(-0.75 * self.period_ps, 0.25 * self.period_ps, 1001)
        return {"kind": "table", "tau_ps": tau.tolist(),
                "shift_ps": (self.scale * self._raw(tau)).tolist()}


class TableInjection(WindowInjection):
    """Advance over the whole cycle as a table, for the cocotb side of an ISF injection."""

    def advance_ps(self, tau_ps):
        return float(np.interp(tau_ps, self.tau, self.shift))


def synthetic_isf(steepness, points=256):
    """A stand-in ISF and switch charge until the measured ones exist.

    gamma is -cos(theta): charge pushed into p0 delays its fall and speeds
    its rise. The switch pulls p0 towards ground in proportion to its level,
    which is low from the fall to the rise and high after, with edges whose
    sharpness steepness sets. qmax is 1.
    """
    theta = np.linspace(0, 2 * np.pi, points, endpoint=False)
    level = 0.5 * (1 - np.tanh(steepness * np.sin(theta)))
    return theta, -np.cos(theta), -level, 1.0


def fitted_synthetic(plan, window):
    """The synthetic ISF injection whose steepness fits the window best."""
    period = plan["period_ref_ps"]
    best = None
    for steepness in (1.5, 2, 3, 4, 6, 8, 12):
        theta, gamma, rate, qmax = synthetic_isf(steepness)
        injection = IsfInjection(theta, gamma, rate, qmax, period, plan["pulse_width_ps"], window)
        injection.steepness = steepness
        if best is None or injection.residual_rms_ps < best.residual_rms_ps:
            best = injection
    return best


def injection_from_spec(spec):
    if spec["kind"] == "window":
        return WindowInjection(spec["tau_ps"], spec["shift_ps"])
    if spec["kind"] == "table":
        return TableInjection(spec["tau_ps"], spec["shift_ps"])
    raise BenchError(f"unknown injection {spec['kind']!r}")


# noise

@dataclass
class Noise:
    """Seeded noise of a model run.

    ref_ps is the white jitter of each reference edge, white_ps that of each
    ring period (both rms), and flicker_h the h_-1 of the ring's fractional
    frequency noise, S_y(f) = flicker_h / f single-sided.
    """
    ref_ps: float = 1.0
    white_ps: float = 0.0
    flicker_h: float = 0.0
    seed: int = 1

    @classmethod
    def none(cls):
        return cls(ref_ps=0.0)


def flicker_periods(rng, count, period_ps, h):
    """Period deviations (ps) of a flicker frequency noise S_y(f) = h / f, by shaping white noise."""
    if h == 0 or count < 2:
        return np.zeros(count)
    size = 2 * count
    period = period_ps * 1e-12
    frequency = np.fft.rfftfreq(size, period)
    spectrum = np.zeros(frequency.size, dtype=complex)
    density = h / frequency[1:-1]
    # |X|^2 = N S / (2 T) for a single-sided density S
    magnitude = np.sqrt(size * density / (2 * period))
    spectrum[1:-1] = magnitude * (rng.standard_normal(density.size)
                                  + 1j * rng.standard_normal(density.size)) / math.sqrt(2)
    fractional = np.fft.irfft(spectrum, n=size)[:count]
    return fractional * period_ps


# the ring, divider, pulse generator and detector

class EdgeModel:
    """Ring, divider, pulse and detector, advanced one reference edge at a time.

    Every p0 fall comes one period after the last, the period being the
    plan's straight line in fine plus noise, and a pulse moves every later
    edge (and every pending divided edge) earlier by its advance.
    """

    def __init__(self, plan, injection, noise=None, cycles=1000, start_deg=None,
                 step_edge=None, step_ps=STEP_PS, period_step=None, start_fine=None,
                 tref_ps=TREF_PS):
        noise = noise or Noise.none()
        self.plan = plan
        self.injection = injection
        self.tref = tref_ps
        self.period_ref = plan["period_ref_ps"]
        self.period_slope = plan["period_slope_ps"]
        self.fine_ref = plan["period_fine_ref"]
        self.centre_delay = plan["src_to_inj_centre_ps"]
        self.width = plan["pulse_width_ps"]
        self.p0_to_div = plan["p0_to_div_ps"]
        self.threshold = plan["threshold_ps"]
        self.trim_lsb = plan["trim_lsb_ps"]
        self.dly_ref = plan["dly_predicted"]
        # the trim at dly_predicted, which sits at a rail when the divided edge lies outside it
        miss = plan.get("dly_miss_ps", 0.0)
        if self.dly_ref == 0:
            miss = -miss
        self.pd_ref = plan["inj_to_div_ps"] - self.threshold - miss
        self.step_edge = step_edge
        self.step_ps = step_ps
        self.period_step = period_step or {}

        # noise
        rng = np.random.default_rng(noise.seed)
        periods = 8 * cycles + 64
        self.ref_jitter = rng.standard_normal(cycles + 2) * noise.ref_ps
        self.period_noise = (rng.standard_normal(periods) * noise.white_ps
                             + flicker_periods(rng, periods, self.period_ref, noise.flicker_h))

        # The first pulse comes start_deg after p0's fall (the plan's lock phase by default).
        fine = plan["fine_start"] if start_fine is None else start_fine
        self.offset = 0.0
        self.fine = fine
        self.period = self._nominal(fine)
        if start_deg is None:
            start_deg = plan["lock_phase_deg"]
        first_centre = self.tref + self.centre_delay
        self.t_next = first_centre - start_deg / 360 * self.period - 8 * self.period
        self.t_last = self.t_next - self.period
        self.count = 7
        self.div_level = False
        self.div_events = []
        self.falls = []
        self.periods_used = 0
        self.k = 0
        self.record = {name: [] for name in (
            "edge", "ref_ps", "pulse", "tau_ps", "shift_ps", "pd_ps", "fine", "dly", "early",
            "arm", "acc", "tracking", "offset_ps")}

    def _nominal(self, fine):
        return self.period_ref + self.period_slope * (fine - self.fine_ref) + self.offset

    def _run_until(self, time):
        while self.t_next <= time:
            fall = self.t_next
            self.falls.append(fall)
            self.t_last = fall
            self.count = (self.count + 1) % 8
            level = self.count < 4
            if level != self.div_level:
                self.div_level = level
                self.div_events.append([fall + self.p0_to_div, level])
            noise = self.period_noise[min(self.periods_used, self.period_noise.size - 1)]
            self.periods_used += 1
            self.t_next = fall + self.period + noise

    def _set_period(self, time):
        period = self._nominal(self.fine)
        if period != self.period and self.t_next > time:
            self.t_next = time + (self.t_next - time) * period / self.period
        self.period = period

    def _div_high(self, time):
        for when, level in reversed(self.div_events):
            if when <= time:
                return level
        return False

    def inj_to_pd(self, dly):
        return self.pd_ref + (dly - self.dly_ref) * self.trim_lsb

    def edge(self, fine, dly, pulse, arm, acc=-1, tracking=-1):
        """One reference edge: the codes the logic presents for it in, early out."""
        self.k += 1
        k = self.k
        ref = k * self.tref + self.ref_jitter[min(k, self.ref_jitter.size - 1)]
        if self.step_edge is not None and k >= self.step_edge:
            ref += self.step_ps
        self._run_until(ref)
        if self.period_step and k == self.period_step["edge"]:
            self.offset = self.period_step["ps"]
        self.fine = fine
        self._set_period(ref)

        centre = ref + self.centre_delay
        rise = centre - 0.5 * self.width
        self._run_until(rise)
        tau = shift = float("nan")
        if pulse:
            # the pulse acts on the fall within a quarter period after it, else on the one before
            on_next = self.t_next - centre < 0.25 * self.period
            tau = (self.t_next if on_next else self.t_last) - centre
            shift = self.injection.advance_ps(tau)
            self.t_next = max(self.t_next - shift, rise)
            for event in reversed(self.div_events):
                if event[0] <= rise:
                    break
                event[0] -= shift
            if arm:
                if not on_next and self.t_last + 0.25 * self.period >= rise + CAPTURE_PS:
                    self.count = 0
                else:
                    self.count = 7

        pd = rise + self.inj_to_pd(dly)
        sample = pd + self.threshold
        self._run_until(sample)
        early = self._div_high(sample)
        for name, value in (("edge", k), ("ref_ps", ref), ("pulse", int(pulse)), ("tau_ps", tau),
                            ("shift_ps", shift), ("pd_ps", pd), ("fine", fine), ("dly", dly),
                            ("early", int(early)), ("arm", int(arm)), ("acc", acc),
                            ("tracking", tracking), ("offset_ps", self.offset)):
            self.record[name].append(value)
        return early

    def results(self):
        out = {name: list(values) for name, values in self.record.items()}
        out["falls_ps"] = list(self.falls)
        out["div_rises_ps"] = [when for when, level in self.div_events if level]
        return out


def model_from_case(case):
    return EdgeModel(case["plan"], injection_from_spec(case["injection"]), Noise(**case["noise"]),
                     cycles=case["cycles"], start_deg=case.get("start_deg"),
                     step_edge=case.get("step_edge"), step_ps=case.get("step_ps", STEP_PS),
                     period_step=case.get("period_step"), start_fine=case.get("preset_fine"),
                     tref_ps=case.get("tref_ps", TREF_PS))


# measurements

def _finite_array(values, what, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{what}: at least {minimum} values needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: a value is not a number")
    return array


def step_rows(results, step_edge=STEP_EDGE, before=HELD_CYCLES, cycles=RECOVERY_CYCLES):
    """Output phase after the reference step, a row a reference cycle, as the transistor run's.

    Each reference edge is paired with the p0 fall that follows it by about
    the pre-step latency (out0 follows p0's fall by a fixed buffer delay), and
    with the divided edge nearest its ref_pd edge. Both delays are taken less
    their mean over the `before` edges ahead of the step.
    """
    edges = np.asarray(results["edge"])
    ref = _finite_array(results["ref_ps"], "reference edges")
    falls = _finite_array(results["falls_ps"], "p0 falls", 2)
    rises = _finite_array(results["div_rises_ps"], "divided edges")
    pd = np.asarray(results["pd_ps"], dtype=float)
    early_index = np.nonzero((edges >= step_edge - before) & (edges < step_edge))[0]
    after_index = np.nonzero(edges >= step_edge)[0][:cycles]
    if early_index.size < before or after_index.size < cycles:
        raise ValueError(f"the run holds {early_index.size} edges before the step and "
                         f"{after_index.size} after it, {before} and {cycles} needed")
    period = float(np.median(np.diff(falls)))
    follow = np.clip(np.searchsorted(falls, ref[early_index]), 0, falls.size - 1)
    delays = falls[follow] - ref[early_index]
    centre = np.angle(np.mean(np.exp(2j * np.pi * delays / period))) * period / (2 * np.pi)

    def nearest(times, targets):
        upper = np.clip(np.searchsorted(times, targets), 0, times.size - 1)
        lower = np.clip(upper - 1, 0, times.size - 1)
        return np.where(np.abs(times[upper] - targets) < np.abs(times[lower] - targets),
                        times[upper], times[lower])

    def out0(index):
        return nearest(falls, ref[index] + centre) - ref[index]

    def div(index):
        return nearest(rises, pd[index]) - ref[index]

    out0_mean = float(np.mean(out0(early_index)))
    div_mean = float(np.mean(div(early_index)))
    fine = np.asarray(results["fine"])
    dly = np.asarray(results["dly"])
    rows = []
    for number, (index, a, b) in enumerate(zip(after_index, out0(after_index), div(after_index))):
        # the codes as the transistor run decodes them, just before the edge's update
        rows.append({"cycle": number + 1, "time_ns": ref[index] * 1e-3,
                     "out0_ps": float(a - out0_mean), "div_ps": float(b - div_mean),
                     "fine": int(fine[index - 1]), "dly": int(dly[index])})
    return rows


def read_step_rows(path):
    """Rows of a loop_step.csv written by the loop bench."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0].split(",")
    if "cycle" not in names or "out0_ps" not in names:
        raise ValueError(f"{path}: no cycle and out0_ps columns")
    rows = []
    for line in lines[1:]:
        values = line.split(",")
        if len(values) != len(names):
            raise ValueError(f"{path}: a row has {len(values)} fields, {len(names)} expected")
        row = dict(zip(names, (float(value) for value in values)))
        row["cycle"] = int(row["cycle"])
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def model_error_pct(model_rows, transistor_rows, step_ps=STEP_PS):
    """Largest |difference| of out0 over the cycles both hold, in percent of the step."""
    if step_ps <= 0:
        raise ValueError("the step must be positive")
    model = {int(row["cycle"]): float(row["out0_ps"]) for row in model_rows}
    transistor = {int(row["cycle"]): float(row["out0_ps"]) for row in transistor_rows}
    common = sorted(set(model) & set(transistor))
    if not common:
        raise ValueError("the model and the transistor run share no cycle")
    differences = np.array([model[c] - transistor[c] for c in common])
    if not np.all(np.isfinite(differences)):
        raise ValueError("an out0 phase is not a number")
    return float(np.max(np.abs(differences)) / step_ps * 100)


def edge_phase(times_ps):
    """Phase deviation (radians) of edges from the straight line through them, and its period."""
    times = _finite_array(times_ps, "edge times", 16)
    index = np.arange(times.size)
    slope, offset = np.polyfit(index, times, 1)
    if slope <= 0:
        raise ValueError("the edge times do not rise")
    return 2 * np.pi * (times - (offset + slope * index)) / slope, float(slope)


def pm_spur_dbc(times_ps, frequency_hz):
    """Level of the PM sidebands at frequency_hz off the carrier of a train of edges, in dBc.

    The phase is correlated with a tone at the frequency over the edges, so
    the train should span whole periods of it. A phase tone of peak A gives
    sidebands of A / 2 each (narrow-band PM).
    """
    phase, period = edge_phase(times_ps)
    if frequency_hz <= 0:
        raise ValueError("the spur frequency must be positive")
    times = np.asarray(times_ps, dtype=float) * 1e-12
    span = (times[-1] - times[0]) + period * 1e-12
    if span * frequency_hz < 1 - 1e-6:
        raise ValueError("the edges span less than one period of the spur")
    tone = np.exp(-2j * np.pi * frequency_hz * times)
    amplitude = 2 * abs(np.mean(phase * tone))
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(amplitude / 2)


def reference_spur(times_ps, tref_ps=TREF_PS, gate=8):
    """Spurs at f_ref and at f_ref / gate, and the larger with its name."""
    times = _finite_array(times_ps, "edge times", 16)
    per_gate = 8 * gate
    whole = (times.size // per_gate) * per_gate
    if whole < per_gate:
        raise ValueError(f"a spur needs {per_gate} edges or more, {times.size} given")
    used = times[:whole]
    fref = 1e12 / tref_ps
    levels = {"fref": pm_spur_dbc(used, fref), "gate": pm_spur_dbc(used, fref / gate)}
    worst = max(levels, key=levels.get)
    return levels, worst


def integrated_jitter_ps(times_ps, band_hz=RJ_BAND_HZ, line_hz=None):
    """Rms jitter of a train of edges over band_hz, from the periodogram of its time error.

    With line_hz given, the bins at its multiples are summed apart, and the
    result is the total, the part in those lines and the part outside them.
    The record should then hold whole periods of line_hz.
    """
    times = _finite_array(times_ps, "edge times", 16)
    phase, period = edge_phase(times)
    error = phase / (2 * np.pi) * period * 1e-12
    count = error.size
    interval = period * 1e-12
    low, high = band_hz
    if not 0 < low < high:
        raise ValueError("the band must be positive and rising")
    if count * interval < 1 / low * (1 - 1e-3):
        raise ValueError(f"the record lasts {count * interval * 1e6:.1f} us, shorter than "
                         f"1 / {low:.0f} Hz")
    if high > 0.5 / interval:
        raise ValueError("the band reaches past half the edge rate")
    spectrum = np.fft.rfft(error - np.mean(error))
    frequency = np.fft.rfftfreq(count, interval)
    # power of each bin, whose sum over all bins is the variance
    power = 2 * np.abs(spectrum) ** 2 / count ** 2
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    total = float(np.sqrt(np.sum(power[inside])) * 1e12)
    if line_hz is None:
        return total
    resolution = 1 / (count * interval)
    harmonic = frequency / line_hz
    on_line = np.abs(harmonic - np.round(harmonic)) * line_hz < 0.5 * resolution
    on_line &= np.round(harmonic) > 0
    lines = float(np.sqrt(np.sum(power[inside & on_line])) * 1e12)
    rest = float(np.sqrt(np.sum(power[inside & ~on_line])) * 1e12)
    return total, lines, rest


def recovery_decay(rows):
    """Share of the output phase error left after each reference cycle, from step rows.

    The error is -out0 (the reference steps late), and the share is the
    least-squares slope of its logarithm over the cycles. Gating is inside
    it, since one cycle in eight goes uninjected.
    """
    cycles = np.array([row["cycle"] for row in rows], dtype=float)
    error = -np.array([row["out0_ps"] for row in rows], dtype=float)
    if cycles.size < 4 or not np.all(np.isfinite(error)):
        raise ValueError("the recovery needs four finite rows at least")
    if np.any(error <= 0):
        raise ValueError("the output phase error changes sign during the recovery")
    slope = np.polyfit(cycles, np.log(error), 1)[0]
    decay = float(math.exp(slope))
    if not 0 < decay < 1:
        raise ValueError(f"the error grows by {decay:.3f} a cycle")
    return decay


def injected_jitter_ps(offsets_hz, level, f0_hz, decay, fref_hz, ref_ps=0.0,
                       band_hz=RJ_BAND_HZ, points=4000):
    """Rms output jitter over band_hz of a ring locked by injection, in ps.

    level is the free ring's L(f) as a linear ratio (1/Hz) at offsets_hz, and
    the injection takes out the share 1 - decay of the phase error every
    reference cycle, so the ring's phase reaches the output through
    (1 - 1/z) / (1 - decay/z) at z = exp(j 2 pi f / fref). White reference
    jitter ref_ps reaches it through the complement, with variance
    ref^2 (1 - decay) / (1 + decay).
    """
    offsets = _finite_array(offsets_hz, "offsets", 2)
    level = _finite_array(level, "phase noise levels", 2)
    low, high = band_hz
    if offsets.size != level.size or np.any(np.diff(offsets) <= 0) or np.any(level < 0):
        raise ValueError("offsets must rise and match the non-negative levels")
    if not 0 < decay < 1 or f0_hz <= 0 or fref_hz <= 0 or ref_ps < 0:
        raise ValueError("decay must lie in (0, 1), and the frequencies must be positive")
    if not offsets[0] <= low < high <= offsets[-1] or high > fref_hz / 2:
        raise ValueError("the band must lie within the offsets and below half the reference")
    grid = np.geomspace(low, high, points)
    # L(f) interpolated on log-log axes, single-sided S_phi = 2 L
    spectrum = 2 * np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(level, 1e-300))))
    z = np.exp(-2j * np.pi * grid / fref_hz)
    transfer = np.abs((1 - z) / (1 - decay * z)) ** 2
    variance = np.trapezoid(spectrum * transfer, grid)
    ring_ps = math.sqrt(variance) / (2 * np.pi * f0_hz) * 1e12
    return math.sqrt(ring_ps ** 2 + ref_ps ** 2 * (1 - decay) / (1 + decay))


def first_order_bandwidth_mhz(times_ns, values, step_ns, final_share=1 / 3):
    """Bandwidth 1 / (2 pi tau) of a step response, tau being its 63.2 % time.

    The start is the mean of the values before step_ns and the final value
    the mean over the last final_share of the record. tau is where the
    response first crosses 63.2 % of the change, linear between samples.
    """
    times = _finite_array(times_ns, "times", 4)
    values = _finite_array(values, "values", 4)
    if times.size != values.size or np.any(np.diff(times) <= 0):
        raise ValueError("times and values must match, and times must rise")
    before = values[times < step_ns]
    after = times >= step_ns
    if before.size == 0 or np.sum(after) < 4:
        raise ValueError("the record needs values before and after the step")
    start = float(np.mean(before))
    tail = values[times >= times[-1] - final_share * (times[-1] - step_ns)]
    final = float(np.mean(tail))
    change = final - start
    if change == 0:
        raise ValueError("the response does not move")
    progress = (values[after] - start) / change
    crossed = np.nonzero(progress >= 1 - math.exp(-1))[0]
    if crossed.size == 0:
        raise ValueError("the response never reaches 63 % of its change")
    k = int(crossed[0])
    at = times[after]
    if k == 0:
        tau = at[0] - step_ns
    else:
        share = (1 - math.exp(-1) - progress[k - 1]) / (progress[k] - progress[k - 1])
        tau = at[k - 1] + share * (at[k] - at[k - 1]) - step_ns
    if tau <= 0:
        raise ValueError("the response moves before the step")
    return 1e3 / (2 * np.pi * tau), float(tau), change


def settled_drift_ps(results, plan, start_edge):
    """Free drift of eight ring periods against the reference cycle, from the mean fine from start_edge."""
    edges = np.asarray(results["edge"])
    fine = np.asarray(results["fine"], dtype=float)[edges >= start_edge]
    if fine.size == 0:
        raise ValueError("no edge in the settled window")
    period = plan["period_ref_ps"] + plan["period_slope_ps"] * (np.mean(fine) - plan["period_fine_ref"])
    return 8 * period - TREF_PS


def lock_figures(results, start_edge, lag, span=2, mean_ps=25.0, worst_ps=50.0):
    """The loop bench's lock definition over the edges from start_edge.

    fine and the alignment code (dly less the lag on gated edges) each span at
    most `span` codes, the gated and the injected samples each show both
    signs, and the divided edge lies within mean_ps of ref_pd on average and
    within worst_ps at every edge.
    """
    edges = np.asarray(results["edge"])
    chosen = edges >= start_edge
    if np.sum(chosen) < 8:
        raise ValueError("a lock window needs eight edges or more")
    pulse = np.asarray(results["pulse"], dtype=bool)[chosen]
    fine = np.asarray(results["fine"])[chosen]
    dly = np.asarray(results["dly"])[chosen] - lag * ~pulse
    early = np.asarray(results["early"], dtype=bool)[chosen]
    pd = np.asarray(results["pd_ps"], dtype=float)[chosen]
    rises = _finite_array(results["div_rises_ps"], "divided edges")
    upper = np.clip(np.searchsorted(rises, pd), 0, rises.size - 1)
    lower = np.clip(upper - 1, 0, rises.size - 1)
    nearest = np.where(np.abs(rises[upper] - pd) < np.abs(rises[lower] - pd), rises[upper], rises[lower])
    offsets = nearest - pd
    signs = {"gated_early": int(np.sum(early & ~pulse)), "gated_late": int(np.sum(~early & ~pulse)),
             "injected_early": int(np.sum(early & pulse)), "injected_late": int(np.sum(~early & pulse))}
    figures = {"fine_span": int(np.ptp(fine)), "dly_span": int(np.ptp(dly)),
               "phase_offset_ps": float(np.mean(offsets)),
               "phase_worst_ps": float(np.max(np.abs(offsets))), **signs}
    figures["locked"] = int(figures["fine_span"] <= span and figures["dly_span"] <= span
                            and all(value > 0 for value in signs.values())
                            and abs(figures["phase_offset_ps"]) <= mean_ps
                            and figures["phase_worst_ps"] <= worst_ps)
    return figures


def lock_side(results, plan, start_edge):
    """Where the pulses sit in the last window: 'falling', 'rising' or 'none', with the mean phase.

    The window counts as locked when the pulse's phase after p0's fall spans
    at most 30 degrees over the pulsed edges from start_edge, and the side is
    the p0 edge that the mean phase lies nearer.
    """
    edges = np.asarray(results["edge"])
    pulse = np.asarray(results["pulse"], dtype=bool)
    tau = np.asarray(results["tau_ps"], dtype=float)
    chosen = (edges >= start_edge) & pulse
    if not np.any(chosen):
        raise ValueError("no pulse in the window")
    phase = (-tau[chosen] / plan["period_ref_ps"] * 360) % 360
    centre = math.degrees(np.angle(np.mean(np.exp(1j * np.radians(phase))))) % 360
    spread = np.max(np.abs((phase - centre + 180) % 360 - 180))
    if spread > 30:
        return "none", centre
    return ("falling" if min(centre, 360 - centre) < abs(centre - 180) else "rising"), centre


# cocotb runs

def build(folder, setting):
    """nemil_ctrl compiled by cocotb's runner for Icarus, with the named parameters."""
    from cocotb_tools.runner import get_runner
    target = Path(folder) / f"build_{setting}"
    if (target / "sim.vvp").is_file():
        return target
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="nemil_ctrl",
                 build_dir=target, parameters=SETTINGS[setting], timescale=("1ps", "1ps"),
                 build_args=["-g2012"], log_file=target / "build.log")
    return target


def run(plan, noise, case, folder):
    """One cocotb run of the controller in the model; returns the model's record and the CPU.

    case names the run (name), the controller setting, the cycles and the
    presets, and any of the model's start, step and injection options. A
    reference period other than 75 MHz's goes in as tref_ps, and the logic's
    clock is then that period on Icarus's 1 ps grid.
    """
    from cocotb_tools.runner import get_results, get_runner
    folder = Path(folder)
    work = folder / case["name"]
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    build_dir = build(folder, case.get("setting", "tracking"))
    injection = case.get("injection") or WindowInjection.from_plan(plan).spec()
    full = dict(case, plan=plan, noise=asdict(noise), injection=injection,
                clock_ps=int(round(case.get("tref_ps", TREF_PS))))
    full.setdefault("preset_fine", int(plan["fine_start"]))
    full.setdefault("preset_dly", int(plan["dly_predicted"]))
    full.setdefault("preset_lag", int(plan["lag_codes"]))
    (work / "case.json").write_text(json.dumps(full))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = get_runner("icarus")
    # The runner hands this process's sys.path to the simulator as PYTHONPATH.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    xml = runner.test(test_module="nemil.model_tb", hdl_toplevel="nemil_ctrl", hdl_toplevel_lang="verilog",
                      build_dir=build_dir, test_dir=work, results_xml=str(work / "results.xml"),
                      extra_env={"NEMIL_MODEL_CASE": str(work)},
                      log_file=work / "sim.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    tests, failed = get_results(Path(xml))
    if tests != 1 or failed:
        raise BenchError(f"model case {case['name']}: the cocotb test failed, see {work}/sim.log")
    results = json.loads((work / "results.json").read_text())
    results["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return results


# figures

EDGE_COLUMNS = ("edge", "pulse", "fine", "dly", "early", "pd_ps")


def _edge_arrays(results):
    arrays = {name: np.asarray(results[name]) for name in EDGE_COLUMNS}
    arrays["div_rises_ps"] = np.asarray(results["div_rises_ps"], dtype=float)
    return arrays, arrays["edge"].size


def locked_share(results, lag, first_end, every=8):
    """Share of the LOCK_WINDOW-cycle windows ending every `every` edges from first_end that are locked."""
    arrays, count = _edge_arrays(results)
    verdicts = []
    for end in range(first_end, count + 1, every):
        window = {name: values[:end] if name in EDGE_COLUMNS else values
                  for name, values in arrays.items()}
        verdicts.append(lock_figures(window, end - LOCK_WINDOW + 1, lag)["locked"])
    if not verdicts:
        raise ValueError("no lock window in the record")
    return float(np.mean(verdicts))


def lock_case(plan, folder):
    """Lock from the settling run's start: the reset controller, fine_start, the pulse 20 degrees late.

    Returns the first edge whose window of LOCK_WINDOW cycles meets the loop
    bench's definition (-1 when none does), the share of the windows after it
    that meet it, and the CPU.
    """
    results = run(plan, Noise.none(), {"name": "lock", "cycles": LOCK_CYCLES, "setting": "reset",
                                       "start_deg": plan["start_target_deg"]}, folder)
    lag = int(plan["lag_codes"])
    arrays, count = _edge_arrays(results)
    judged = {}
    for end in range(LOCK_WINDOW, count + 1):
        window = {name: values[:end] if name in EDGE_COLUMNS else values
                  for name, values in arrays.items()}
        judged[end] = lock_figures(window, end - LOCK_WINDOW + 1, lag)["locked"]
    first = next((end for end in sorted(judged) if judged[end]), -1)
    share = float(np.mean([judged[end] for end in judged if end > first])) if first > 0 else 0.0
    return first, share, results["cpu_s"]


def step_case(plan, folder, injection=None, presets=None):
    case = {"name": "step", "cycles": STEP_EDGE + RECOVERY_CYCLES, "step_edge": STEP_EDGE,
            **(presets or {})}
    if injection is not None:
        case["injection"] = injection.spec()
    results = run(plan, Noise.none(), case, folder)
    return step_rows(results), results["cpu_s"]


def spur_case(plan, folder):
    cycles = SETTLE_CYCLES + SPUR_CYCLES
    results = run(plan, Noise.none(), {"name": "spur", "cycles": cycles}, folder)
    falls = np.asarray(results["falls_ps"])
    start = results["ref_ps"][SETTLE_CYCLES]
    used = falls[falls >= start][:8 * SPUR_CYCLES]
    levels, worst = reference_spur(used)
    # the fine dither repeats within 16 cycles, so its lines are looked for as well
    fref = 1e12 / TREF_PS
    lines = [pm_spur_dbc(used, fref * k / RJ_LINE_CYCLES) for k in range(1, RJ_LINE_CYCLES + 1)]
    return levels, worst, max(lines), results["cpu_s"]


def track_case(plan, noise, folder):
    step = -TRACK_STEP_LSB * plan["period_slope_ps"]
    cycles = SETTLE_CYCLES + TRACK_CYCLES
    results = run(plan, noise, {"name": "track", "cycles": cycles,
                                "period_step": {"edge": SETTLE_CYCLES + 1, "ps": step}}, folder)
    acc = np.asarray(results["acc"], dtype=float) / 16
    times = np.asarray(results["ref_ps"]) * 1e-3
    # the accumulator holds still between gated samples, so the record is trimmed to
    # the last gating period before the step
    first = SETTLE_CYCLES - 64
    bandwidth, tau, change = first_order_bandwidth_mhz(times[first:], acc[first:],
                                                       times[SETTLE_CYCLES])
    # the accumulator must follow the step, else the figure describes no tracking at all
    if not 0.5 * TRACK_STEP_LSB <= abs(change) <= 1.5 * TRACK_STEP_LSB:
        raise BenchError(f"the tracking accumulator moved {change:.2f} LSB after a step of "
                         f"{TRACK_STEP_LSB} LSB")
    return bandwidth, tau, change, results["cpu_s"]


def rj_case(plan, noise, folder):
    cycles = SETTLE_CYCLES + RJ_CYCLES
    results = run(plan, noise, {"name": "rj", "cycles": cycles}, folder)
    falls = np.asarray(results["falls_ps"])
    start = results["ref_ps"][SETTLE_CYCLES]
    total, lines, rest = integrated_jitter_ps(falls[falls >= start][:8 * RJ_CYCLES],
                                              line_hz=1e12 / TREF_PS / RJ_LINE_CYCLES)
    share = locked_share(results, int(plan["lag_codes"]), SETTLE_CYCLES + LOCK_WINDOW)
    return total, lines, rest, share, results["cpu_s"]


def r17_case(plan, folder, slope):
    window = WindowInjection.from_plan(plan)
    lag = plan["lag_codes"] * plan["trim_lsb_ps"]
    scale = slope / window.slope_at(lag)
    # the lock point moves with the scale, and so does its slope
    for _ in range(3):
        scaled = WindowInjection.from_plan(plan, scale)
        scale *= slope / scaled.slope_at(lag)
    scaled = WindowInjection.from_plan(plan, scale)
    name = f"r17_{int(round(slope * 100)):02d}"
    # The ring starts R17_START_LSB slow, so that tracking has a drift to take out.
    results = run(plan, Noise.none(), {"name": name, "cycles": R17_CYCLES,
                                       "injection": scaled.spec(),
                                       "preset_fine": int(plan["fine_start"]) - R17_START_LSB},
                  folder)
    drift = settled_drift_ps(results, plan, R17_CYCLES // 2)
    return scaled.slope_at(lag), drift, lag, results["cpu_s"]


def r10_case(plan, folder, offset_pct, injection):
    name = f"r10_{'fast' if offset_pct > 0 else 'slow'}_{abs(offset_pct):g}".replace(".", "p")
    # A fast ring has a shorter period, so the offset is taken off the period.
    step = -offset_pct / 100 * plan["period_ref_ps"]
    results = run(plan, Noise.none(), {
        "name": name, "cycles": R10_CYCLES, "setting": "reset", "injection": injection.spec(),
        "start_deg": plan["start_target_deg"], "period_step": {"edge": 1, "ps": step}}, folder)
    side, phase = lock_side(results, plan, R10_CYCLES - 64)
    return side, phase, results["cpu_s"]


def model_figures(plan, folder, noise=None, transistor_rows=None, checks=True, injection=None):
    """Every figure of the model at one corner, as name to number."""
    noise = noise or Noise()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = _cpu_now()
    out = {}

    rows, cpu = step_case(plan, folder)
    write_step_csv(folder / "model_step.csv", rows)
    for row in rows:
        out[f"step_out0_ps_{row['cycle']}"] = row["out0_ps"]
    out["cpu_step_s"] = cpu
    if transistor_rows:
        out["model_error_pct"] = model_error_pct(rows, transistor_rows)

    first, share, cpu = lock_case(plan, folder)
    out.update(lock_edge=first, lock_share=share, cpu_lock_s=cpu)

    # The tracking loop's bandwidth is a small-signal figure, taken under the reference's
    # jitter alone, because the ring's own noise may keep the loop from holding lock.
    bandwidth, tau, change, cpu = track_case(plan, Noise(ref_ps=noise.ref_ps, seed=noise.seed),
                                             folder)
    out.update(track_bw_mhz=bandwidth, track_tau_ns=tau, track_change_lsb=change, cpu_track_s=cpu)

    levels, worst, largest, cpu = spur_case(plan, folder)
    out.update(ref_spur_dbc=levels[worst], ref_spur_fref_dbc=levels["fref"],
               ref_spur_gate_dbc=levels["gate"], ref_spur_at_gate=int(worst == "gate"),
               ref_spur_line_dbc=largest, cpu_spur_s=cpu)

    total, lines, rest, share, cpu = rj_case(plan, noise, folder)
    out.update(rj_check_ps=total, rj_check_lines_ps=lines, rj_check_random_ps=rest,
               rj_locked_share=share, cpu_rj_s=cpu)

    if checks:
        # R17 holds when every slope settles within one fine LSB of drift of the lag.
        lsb_drift = 8 * abs(plan["period_slope_ps"])
        settled = []
        for slope in R17_SLOPES:
            actual, drift, lag, cpu = r17_case(plan, folder, slope)
            tag = f"{int(round(slope * 100)):02d}"
            out.update({f"r17_slope_{tag}": actual, f"r17_drift_ps_{tag}": drift,
                        f"cpu_r17_{tag}_s": cpu})
            settled.append(abs(drift - lag) <= lsb_drift)
        out.update(r17_lag_ps=lag, r17_tolerance_ps=lsb_drift, r17_held=int(all(settled)))
        # The measured ISF is used where it is given, else the stand-in.
        if injection is None:
            injection = fitted_synthetic(plan, WindowInjection.from_plan(plan))
            out["isf_synthetic_steepness"] = injection.steepness
        out.update(isf_fit_rms_ps=injection.residual_rms_ps,
                   isf_fit_worst_ps=injection.residual_worst_ps, isf_fit_scale=injection.scale)
        for offset in R10_OFFSETS_PCT:
            side, phase, cpu = r10_case(plan, folder, offset, injection)
            tag = f"{'fast' if offset > 0 else 'slow'}_{abs(offset):g}".replace(".", "p")
            out.update({f"r10_{tag}_side": {"none": 0, "falling": 1, "rising": 2}[side],
                        f"r10_{tag}_phase_deg": phase, f"cpu_r10_{tag}_s": cpu})
    # the cases' own CPU is that of their simulators, the whole adds this process's
    out["cpu_model_s"] = _cpu_now() - start
    return out


def _cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemil.model",
                                     description="The edge-by-edge model with the controller RTL.")
    parser.add_argument("--plan", required=True, help="plan.txt of a loop bench run")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--step", help="loop_step.csv of the transistor run, for model_error_pct")
    parser.add_argument("--white-ps", type=float, default=0.0, help="ring period jitter, rms")
    parser.add_argument("--flicker-h", type=float, default=0.0, help="h_-1 of the ring's S_y(f)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--no-checks", action="store_true", help="skip the design review's checks")
    args = parser.parse_args(argv)
    try:
        plan = read_plan(args.plan)
        rows = read_step_rows(args.step) if args.step else None
        noise = Noise(white_ps=args.white_ps, flicker_h=args.flicker_h, seed=args.seed)
        figures = model_figures(plan, args.dir, noise, rows, checks=not args.no_checks)
    except (BenchError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
