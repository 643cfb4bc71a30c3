"""Block decks of the loop bench and the plan they give: codes, trim, lag and start."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from nemil.deck import (BenchError, fill_params, parse_figures, strip_control, template,
                        with_circuit)

TREF = 13.3333e-9
TARGET_MHZ = 600.0

# code search
SEARCH_COARSE = 55
SEARCH_FINE = 64
COARSE_LSB_GUESS = 0.004
SEARCH_TMAX = "25p"
LOOP_TMAX = "10p"
SETTLE_NS = 8.0
SEARCH_PERIODS = 8

# Fine points and phase window, in one run at the loop's step limit. The first
# point waits until the bias has settled with the ring running (at tt vbn is
# 1.8 fine LSB off and the period 0.31 ps short at 8 ns, and both hold from
# 40 ns on), because it sets the settling run's period and the settled bias.
# The second point aims at the target period before the lag is known, so it
# takes a lag of LAG_GUESS_PS, which lands it within two codes of the lock code.
FINE_SETTLE_NS = 40.0
SWITCH_SETTLE_NS = 15.0
LAG_GUESS_PS = 4.5

# phase window: pulses from 300 ps after p0's free-running fall to the fall itself
PHASE_PULSES = 6
PHASE_FROM_PS = -300
PHASE_TO_PS = 0
PHASE_SPACING = 11

# lag and start
MIN_SLOPE = 0.12
MAX_LAG_PS = 5.0
START_LATE_DEG = 20.0

# code search

def code_value(coarse, fine):
    """Position on the combined code axis, in fine LSB (a coarse step is 32)."""
    return 32 * coarse + fine


def split_code(value):
    """Coarse and fine for a combined code, with fine in [64, 96) as the ring bench places it."""
    coarse = int(math.floor((value - 64) / 32))
    return coarse, int(round(value - 32 * coarse))


def secant(points, target):
    """Code at which the measured value (frequency or period) reaches target, from the two
    nearest points."""
    ordered = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (x0, f0), (x1, f1) = ordered
    if f1 == f0:
        raise BenchError("two code points give the same value")
    return x0 + (target - f0) * (x1 - x0) / (f1 - f0)


def slowest_band(reaches):
    """Highest band code that still reaches the target, by a binary search on 0..7.

    reaches(band) is True when the band reaches the target at the top of the
    coarse window. Band 0 is the fastest, so the answer is the last True.
    """
    low, high = 0, 7
    while low < high:
        middle = (low + high + 1) // 2
        if reaches(middle):
            low = middle
        else:
            high = middle - 1
    return low


class Search:
    def __init__(self, corner):
        self.corner = corner
        self.count = 0
        self.text = template("loop_codes.sp")

    def probe(self, band, coarse, fine, tmax, period_guess_ps=2500.0):
        self.count += 1
        stop = SETTLE_NS + (SEARCH_PERIODS + 2.5) * period_guess_ps * 1e-3
        deck = fill_params(self.text, {
            "band": band, "coarse": coarse, "fine": fine,
            "tmeasure": f"{SETTLE_NS}n", "periods": SEARCH_PERIODS,
            "tstop": f"{stop:.3f}n", "tmax": tmax})

        expect = ["period_ps", "f_mhz", "vbp_v", "vbn_v", "p0_to_div_ps", "p0_to_tap_ps"]
        figures, _ = self.corner.run(f"codes_{self.count:02d}", deck, expect=expect)
        print(f"corner: band {band} coarse {coarse} fine {fine} tmax {tmax}: "
              f"{figures['f_mhz']:.3f} MHz", file=sys.stderr)
        return figures


def find_band_coarse(search):
    """Band and coarse for 600 MHz as the ring bench places them, from a short search."""
    seen = {}

    def reaches(band):
        figures = search.probe(band, SEARCH_COARSE, SEARCH_FINE, SEARCH_TMAX)
        seen[band] = figures["f_mhz"]
        return figures["f_mhz"] >= TARGET_MHZ

    band = slowest_band(reaches)
    if band not in seen:
        reaches(band)
    if seen[band] < TARGET_MHZ:
        raise BenchError(f"no band reaches {TARGET_MHZ} MHz at coarse {SEARCH_COARSE}")

    # secant on the combined code
    top = code_value(SEARCH_COARSE, SEARCH_FINE)
    points = [(top, seen[band])]
    guess = top - (seen[band] / TARGET_MHZ - 1) / COARSE_LSB_GUESS * 32
    for _ in range(2):
        guess = min(max(guess, code_value(0, SEARCH_FINE)), top)
        coarse, fine = split_code(guess)
        value = code_value(coarse, fine)
        if any(abs(value - x) < 1 for x, _ in points):
            break
        figures = search.probe(band, coarse, fine, SEARCH_TMAX, 1e6 / TARGET_MHZ)
        points.append((value, figures["f_mhz"]))
        guess = secant(points, TARGET_MHZ)
    coarse, fine = split_code(guess)
    if coarse < 0 or coarse > SEARCH_COARSE:
        raise BenchError(f"600 MHz falls at coarse {coarse} in band {band}")
    slope = TARGET_MHZ * COARSE_LSB_GUESS / 32
    if len(points) > 1:
        (x0, f0), (x1, f1) = sorted(points, key=lambda point: abs(point[1] - TARGET_MHZ))[:2]
        slope = (f1 - f0) / (x1 - x0)
    return band, coarse, fine, slope


def fine_for_period(points, target_ps):
    """Fine code (real) at which the free-running period is target_ps, by interpolation."""
    return secant(points, target_ps)


# lag from the phase response

def stable_branch(phase_deg, shift_ps):
    """Points of the falling side of the phase response, up to its stable zero.

    Phases are in degrees after p0's free-running fall, and a positive shift is
    an advance. Going later in phase from the largest advance, the shift falls
    through zero once a cycle (the stable zero). The branch is returned in that
    order, the phases unwrapped so that they increase.
    """
    phase = np.asarray(phase_deg, dtype=float) % 360
    shift = np.asarray(shift_ps, dtype=float)
    if phase.size < 4 or phase.size != shift.size or not np.all(np.isfinite(shift)):
        raise BenchError("phase response needs at least four finite points")
    order = np.argsort(phase)
    phase, shift = phase[order], shift[order]
    count = phase.size
    zeros = [k for k in range(count) if shift[k] > 0 and shift[(k + 1) % count] <= 0]
    if len(zeros) != 1:
        raise BenchError(f"phase response has {len(zeros)} stable zeros, expected 1")
    top = int(np.argmax(shift))
    indices = []
    k = zeros[0] + 1
    while True:
        indices.append(k % count)
        if k % count == top:
            break
        k -= 1
    indices.reverse()
    turns = np.cumsum([0] + [1 if phase[b] < phase[a] else 0
                             for a, b in zip(indices[:-1], indices[1:])])
    return phase[indices] + 360 * turns, shift[indices]


def window_branch(phase_deg, shift_ps):
    """Points of a window of pulses on the falling side, from its largest advance on.

    The window holds no stable zero, so the phases are only wrapped into
    (-180, 180] and sorted. The advance must fall by at least half over the branch.
    """
    phase = (np.asarray(phase_deg, dtype=float) + 180) % 360 - 180
    shift = np.asarray(shift_ps, dtype=float)
    if phase.size < 3 or phase.size != shift.size or not np.all(np.isfinite(shift)):
        raise BenchError("phase window needs at least three finite points")
    order = np.argsort(phase)
    phase, shift = phase[order], shift[order]
    top = int(np.argmax(shift))
    phase, shift = phase[top:], shift[top:]
    if phase.size < 3 or shift[-1] > shift[0] / 2:
        raise BenchError("phase window does not reach down the falling side")
    return phase, shift


def lock_point(phase_deg, shift_ps, period_ps, lag_ps, branch=stable_branch):
    """Phase and slope where the falling side gives lag_ps of advance.

    The phase is in degrees in [-180, 180), the slope in ps of advance per ps
    of lateness.
    """
    phase, shift = branch(phase_deg, shift_ps)
    for k in range(phase.size - 1):
        high, low = shift[k], shift[k + 1]
        if high >= lag_ps >= low and high > low:
            where = phase[k] + (high - lag_ps) / (high - low) * (phase[k + 1] - phase[k])
            slope = (high - low) / ((phase[k + 1] - phase[k]) / 360 * period_ps)
            where = (where + 180) % 360 - 180
            return float(where), float(slope)
    raise BenchError(f"a lag of {lag_ps:.2f} ps lies outside the falling side")


def smallest_lag(phase_deg, shift_ps, period_ps, min_slope=MIN_SLOPE, branch=stable_branch):
    """Smallest advance at which the falling side is at least min_slope steep."""
    phase, shift = branch(phase_deg, shift_ps)
    for k in range(phase.size - 2, -1, -1):
        slope = (shift[k] - shift[k + 1]) / ((phase[k + 1] - phase[k]) / 360 * period_ps)
        if slope >= min_slope:
            return max(float(shift[k + 1]), 0.0)
    raise BenchError(f"the phase response is nowhere {min_slope} ps per ps steep")


def slope_lag(tau_ps, shift_ps, min_slope=MIN_SLOPE):
    """Advance and tau at which the window first gets min_slope ps per ps steep.

    Walking from the latest pulse (the most negative tau) towards the fall,
    the slope is taken between neighbours, and the point is interpolated
    between the middles of the last shallow step and the first steep one.
    Returns None when the window starts steep or is nowhere that steep.
    """
    tau = np.asarray(tau_ps, dtype=float)
    shift = np.asarray(shift_ps, dtype=float)
    if tau.size < 3 or tau.size != shift.size or not np.all(np.isfinite(shift)):
        raise BenchError("phase window needs at least three finite points")
    order = np.argsort(tau)
    tau, shift = tau[order], shift[order]
    if np.any(np.diff(tau) <= 0):
        raise BenchError("two pulses of the phase window share one time")
    slopes = np.diff(shift) / np.diff(tau)
    middles_tau = (tau[1:] + tau[:-1]) / 2
    middles_shift = (shift[1:] + shift[:-1]) / 2
    steep = np.nonzero(slopes >= min_slope)[0]
    if steep.size == 0 or steep[0] == 0:
        return None
    k = int(steep[0])
    share = (min_slope - slopes[k - 1]) / (slopes[k] - slopes[k - 1])
    lag = middles_shift[k - 1] + share * (middles_shift[k] - middles_shift[k - 1])
    where = middles_tau[k - 1] + share * (middles_tau[k] - middles_tau[k - 1])
    return float(lag), float(where)


def lag_codes(lag_ps, trim_lsb_ps, max_lag_ps=MAX_LAG_PS):
    """LAG in trim codes: the lag rounded up, unless that passes max_lag_ps."""
    if trim_lsb_ps <= 0 or lag_ps < 0:
        raise BenchError("trim LSB must be positive and the lag not negative")
    codes = max(1, math.ceil(lag_ps / trim_lsb_ps - 1e-9))
    if codes * trim_lsb_ps > max_lag_ps:
        codes = max(1, math.floor(max_lag_ps / trim_lsb_ps))
    return codes


# delay prediction

def trim_code(delays, target_ps):
    """Trim code (real) whose inj to ref_pd delay is target_ps, from measured codes.

    delays maps code to delay, and is interpolated piecewise linearly.
    """
    codes = sorted(delays)
    values = [delays[code] for code in codes]
    if any(b <= a for a, b in zip(values[:-1], values[1:])):
        raise BenchError("the trim delay does not rise with the code")
    if not values[0] <= target_ps <= values[-1]:
        raise BenchError(f"the divided edge at {target_ps:.1f} ps after inj lies outside the "
                         f"trim ({values[0]:.1f} to {values[-1]:.1f} ps)")
    return float(np.interp(target_ps, values, codes))


def divided_edge(pulse_width_ps, lock_phase_deg, period_ps, lag_ps, p0_to_div_ps):
    """Time from the rise of inj to the divided edge in lock.

    The pulse centre sits lock_phase after p0's free-running fall, every edge
    after it is advanced by the lag, and div follows that fall by p0_to_div.
    """
    return pulse_width_ps / 2 - lock_phase_deg / 360 * period_ps - lag_ps + p0_to_div_ps


# block decks

def measure_pulsegen(corner):
    circuit = strip_control(template("pulsegen.sp"))
    control = template("loop_pulsegen.sp")
    text = with_circuit(control, circuit)
    figures, _ = corner.run("pulsegen", text, expect=(
        "inj_to_pd_ps_0", "inj_to_pd_ps_128", "inj_to_pd_ps_255", "pulse_width_ps",
        "src_to_inj_centre_ps"))
    delays = {0: figures["inj_to_pd_ps_0"], 128: figures["inj_to_pd_ps_128"],
              255: figures["inj_to_pd_ps_255"]}
    lsb = (delays[255] - delays[0]) / 255
    return delays, lsb, figures


def measure_threshold(corner):
    circuit = strip_control(template("bbpd.sp"))

    # The threshold moves with the div edge (-8.4 ps with the deck's inv_2,
    # +7.9 ps with an inv_4 at tt), and the divider's own output rises in about
    # 50 ps, as fast as the inv_4 drives it, so the inv_4 stands in for it here.
    driver = re.compile(r"^(xdivdrv\s+div\s+divsrc\s+vdd\s+0\s+)sg13g2_inv_2\s*$", re.M)
    if len(driver.findall(circuit)) != 1:
        raise BenchError("bbpd.sp has no single inv_2 div driver to replace")
    circuit = driver.sub(r"\1sg13g2_inv_4", circuit)
    control = template("loop_bbpd.sp")
    text = with_circuit(control, circuit)
    figures, _ = corner.run("bbpd", text, expect=("threshold_ps", "bracket_moved"))
    if figures["bracket_moved"] != 1:
        raise BenchError("the detector threshold lies outside -60 to 40 ps")
    return figures["threshold_ps"]


def measure_response(corner, band, coarse, fine, width_ps, target_ps, step_ps):
    """Fine points and the phase window of one pulse of the real width, in one run.

    Returns the figures at the start code and at the second code, and the
    window's phases, advances and taus.
    """
    period_ns = target_ps * 1e-3
    cycles = (SEARCH_PERIODS + 4) + PHASE_PULSES * PHASE_SPACING + (SEARCH_PERIODS + 4)
    stop = FINE_SETTLE_NS + SWITCH_SETTLE_NS + cycles * period_ns
    text = fill_params(template("loop_response.sp"), {
        "band": band, "coarse": coarse, "fine": fine, "tmeasure": f"{FINE_SETTLE_NS}n",
        "periods": SEARCH_PERIODS, "tstop": f"{stop:.3f}n", "tmax": LOOP_TMAX,
        "pulses": PHASE_PULSES, "from_ps": PHASE_FROM_PS, "to_ps": PHASE_TO_PS,
        "width_ps": f"{width_ps:.1f}", "spacing": PHASE_SPACING,
        "target_ps": f"{target_ps:.4f}", "step_ps": f"{step_ps:.5f}",
        "tswitch_settle": f"{SWITCH_SETTLE_NS}n"})
    names = ("period_ps", "vbp_v", "vbn_v", "p0_to_div_ps")
    figures, folder = corner.run("response", text, expect=(
        "f_mhz", *names, "other_fine", *(f"other_{name}" for name in names)))
    table = np.genfromtxt(folder / "loop_response.csv", delimiter=",", names=True, ndmin=1)
    if table.size != PHASE_PULSES:
        raise BenchError(f"loop_response.csv holds {table.size} pulses, expected {PHASE_PULSES}")
    start = {name: figures[name] for name in names}
    other = {name: figures[f"other_{name}"] for name in names}
    other["fine"] = int(round(figures["other_fine"]))
    return start, other, table["phase_deg"], table["shift_p0_ps"], table["tau_ps"]


def prepare(corner):
    """Codes, lag, start phase and delay code of the corner, from its block decks."""
    out = {}

    # band and coarse
    search = Search(corner)
    band, coarse, fine_guess, slope_mhz = find_band_coarse(search)

    # trim, pulse and detector
    delays, trim_lsb_ps, pulse = measure_pulsegen(corner)
    threshold_ps = measure_threshold(corner)

    # Fine points and the phase response to a pulse of the generator's own
    # width, in one run. The line through the two fine points places the lock
    # code within a fraction of an LSB.
    step_guess = -1e6 / TARGET_MHZ ** 2 * slope_mhz
    first, second, phase_deg, shift_ps, tau_ps = measure_response(
        corner, band, coarse, fine_guess, pulse["pulse_width_ps"],
        (TREF * 1e12 + LAG_GUESS_PS) / 8, step_guess)
    other = second.pop("fine")
    if not 0 <= other <= 127:
        raise BenchError(f"the lock code lies near fine {other}, outside 0 to 127")
    period_phase_ps = first["period_ps"]

    # lag
    found = slope_lag(tau_ps, shift_ps)
    if found is None:
        lag_wanted_ps = smallest_lag(phase_deg, shift_ps, period_phase_ps, branch=window_branch)
    else:
        lag_wanted_ps, lag_tau_ps = found
    lag = lag_codes(lag_wanted_ps, trim_lsb_ps)
    lag_ps = lag * trim_lsb_ps
    lock_phase_deg, lag_slope = lock_point(phase_deg, shift_ps, period_phase_ps, lag_ps,
                                           branch=window_branch)

    # fine for eight periods of Tref + lag
    target_ps = (TREF * 1e12 + lag_ps) / 8
    points = {fine_guess: first, other: second}
    fine_real = fine_for_period([(code, f["period_ps"]) for code, f in points.items()],
                                target_ps)
    start = math.floor(fine_real)
    if not 0 <= start <= 127:
        raise BenchError(f"start fine code {start} outside 0 to 127")

    # figures at the start code, on the line through the two points
    codes = [float(code) for code in points]

    def at_start(name):
        slope, offset = np.polyfit(codes, [f[name] for f in points.values()], 1)
        return float(offset + slope * start), float(slope)

    period_ref_ps, period_slope_ps = at_start("period_ps")
    vbp_settled, vbp_lsb = at_start("vbp_v")
    vbn_settled, vbn_lsb = at_start("vbn_v")
    p0_to_div_ps, _ = at_start("p0_to_div_ps")

    # detector alignment
    edge_ps = divided_edge(pulse["pulse_width_ps"], lock_phase_deg, period_ref_ps,
                           lag_ps, p0_to_div_ps)
    # A divided edge outside the trim starts dly at the near rail, so that the
    # run still gives every figure, and the miss is printed.
    wanted_ps = edge_ps - threshold_ps
    low_ps, high_ps = min(delays.values()), max(delays.values())
    dly_miss_ps = max(low_ps - wanted_ps, 0.0) + max(wanted_ps - high_ps, 0.0)
    dly = int(round(trim_code(delays, min(max(wanted_ps, low_ps), high_ps))))
    if dly_miss_ps > 0:
        print(f"corner: the divided edge lies {dly_miss_ps:.1f} ps outside the trim, "
              f"dly starts at {dly}", file=sys.stderr)

    out.update(band=band, coarse=coarse, fine_lock=round(fine_real, 2), fine_start=start,
               start_period_ps=period_ref_ps, target_period_ps=target_ps,
               vbp_settled_v=vbp_settled, vbn_settled_v=vbn_settled,
               p0_to_div_ps=p0_to_div_ps, trim_lsb_ps=trim_lsb_ps,
               threshold_ps=threshold_ps, lag_wanted_ps=lag_wanted_ps, lag_codes=lag,
               lag_ps=lag_ps, lag_slope=lag_slope, lock_phase_deg=lock_phase_deg,
               dly_predicted=dly, dly_miss_ps=dly_miss_ps, inj_to_div_ps=edge_ps,
               pulse_width_ps=pulse["pulse_width_ps"])
    if found is not None:
        out.update(phase_lag_slope=MIN_SLOPE, phase_lag_tau_ps=lag_tau_ps)
    out.update(start_target_deg=lock_phase_deg - START_LATE_DEG,
               src_to_inj_centre_ps=pulse["src_to_inj_centre_ps"],
               vbp_lsb_v=vbp_lsb, vbn_lsb_v=vbn_lsb,
               period_fine_ref=start, period_ref_ps=period_ref_ps,
               period_slope_ps=period_slope_ps, phase_points=len(tau_ps))
    for k, (tau, shift) in enumerate(sorted(zip(tau_ps, shift_ps))):
        out[f"phase_tau_ps_{k}"] = float(tau)
        out[f"phase_shift_ps_{k}"] = float(shift)
    return out


# plans of earlier runs

INTEGER_PLAN = ("band", "coarse", "fine_start", "lag_codes", "dly_predicted", "phase_points")
NEEDED_PLAN = (*INTEGER_PLAN, "period_fine_ref", "period_ref_ps", "period_slope_ps")


def read_plan(path, changes=()):
    """A plan written by an earlier run, with NAME=VALUE changes applied."""
    figures = parse_figures(Path(path).read_text())
    for change in changes:
        name, _, value = change.partition("=")
        if name not in figures:
            raise BenchError(f"the plan has no {name!r}")
        figures[name] = float(value)
    missing = [name for name in NEEDED_PLAN if name not in figures]
    if missing:
        raise BenchError(f"the plan lacks {', '.join(missing)}")
    for name in INTEGER_PLAN:
        figures[name] = int(round(figures[name]))
    lacking = [f"{kind}_{k}" for k in range(figures["phase_points"])
               for kind in ("phase_tau_ps", "phase_shift_ps") if f"{kind}_{k}" not in figures]
    if lacking:
        raise BenchError(f"the plan lacks {', '.join(lacking)}")
    return figures
