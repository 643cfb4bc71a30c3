"""Lock, phase error, jitter, latency and power from the closed-loop bench."""

import argparse
import sys

import numpy as np

from nemil import waves as wv

FINE = tuple(f"fine{bit}" for bit in range(7))
DLY = tuple(f"dly{bit}" for bit in range(8))
NAMES = ("ref_in", "ref_clk", "ref_pd", "div", "early", "inj", "out0", "out180",
         *FINE, *DLY, "i_core")
# what benches/loop.sp writes, in order
LOOP_NAMES = (*NAMES, "p0", "tap", "vbp", "vbn", "inj_en", "arm", "tracking")
# what benches/loop_settle.sp writes, in order
SETTLE_NAMES = ("ref_in", "ref_clk", "ref_pd", "div", "early", "inj",
                *FINE, *DLY, "i_core", "inj_en", "arm", "tracking")

CODE_SPAN = 2
PHASE_LIMIT = 25e-12
RESIDUAL_LIMIT = 50e-12


class MeasureError(ValueError):
    pass


def _within(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def _nearest(edges, times):
    upper = np.clip(np.searchsorted(edges, times), 0, edges.size - 1)
    lower = np.clip(upper - 1, 0, edges.size - 1)
    closer = np.abs(edges[upper] - times) < np.abs(edges[lower] - times)
    return np.where(closer, edges[upper], edges[lower])


def _require(count, needed, what):
    if count < needed:
        raise MeasureError(f"too few {what} to judge: {count}, at least {needed} needed")


def decode(waves, bits, times, vdd):
    """Binary codes at the given times, bit 0 first, a bit set above vdd/2."""
    t = waves["time"]
    code = np.zeros(len(times), dtype=int)
    for weight, name in enumerate(bits):
        code |= (wv.sample(t, waves[name], times) > vdd / 2).astype(int) << weight
    return code


def _latency_jitter(out0, launch, start, stop, cycles, window, gate, tref):
    """Latency from ref_in to out0, and the worst p-p period jitter of out0 over a gating period."""
    ring = _within(out0, start, stop)
    _require(ring.size, 2, "out0 rising edges in the window")
    period = float(np.median(np.diff(ring)))
    follow = np.searchsorted(out0, launch, side="right")
    launch = launch[follow < out0.size]
    _require(launch.size, 1, "ref_in edges followed by an out0 edge")
    delays = out0[follow[follow < out0.size]] - launch
    # Delays that straddle a ring period would average to half a period, so we
    # unwrap them around their circular mean before averaging.
    centre = np.angle(np.mean(np.exp(2j * np.pi * delays / period))) * period / (2 * np.pi)
    delays = delays - period * np.round((delays - centre) / period)
    latency = float(np.mean(delays)) % period

    # jitter per gating period
    count = 8 * cycles
    ending = out0[out0 <= stop]
    _require(ending.size - 1, count, "out0 periods in the record")
    used = ending[-(count + 1):]
    if used[0] < start - gate * tref:
        raise MeasureError(
            f"the last {count} out0 periods reach back beyond the window, so the ring "
            "is far off 8 times the reference")
    spans = np.ptp(np.diff(used).reshape(window, 8 * gate), axis=1)
    dj_pp = float(np.max(spans))

    return latency, dj_pp


def measure_loop(waves, vdd, tref, gate, window, stop=None, lag=0):
    """Figures of the closed loop over the `window` gating periods that end at `stop`.

    A gating period is `gate` reference cycles of `tref` seconds, `stop`
    defaults to the end of the record, and every edge is taken at vdd/2. The
    loop counts as locked (locked = 1) when, over the window, all of the
    following hold:

    - fine and dly, decoded at every ref_clk rising edge, each span at most
      2 LSB (maximum minus minimum). On a gated edge the controller presents
      the trim raised by the set lag, so `lag` codes are taken off dly there
      first, and the span is that of the alignment integrator;
    - the gated detector samples show both signs, and so do the injected ones;
    - |static_phase_error_ps| is at most 25 ps, and every div edge lies within
      50 ps of its ref_pd edge, which keeps the pulse on the steep side of the
      phase response (some 90 ps wide). Gated edges are included, where ref_pd
      comes later by the lag and div by the drift of the free-running cycle.

    The detector sample is `early` at a ref_clk falling edge. It holds the
    decision taken at the reference edge just before, where the divided edge
    follows the ring edge that a pulse at that same reference edge would have
    pulled, so the sample counts as gated when no inj pulse came at that edge.
    """
    if vdd <= 0 or tref <= 0 or gate < 1 or window < 1 or lag < 0:
        raise ValueError("vdd, tref, gate and window must be positive, lag not negative")
    t = waves["time"]
    half = vdd / 2
    if stop is None:
        stop = t[-1]
    if stop > t[-1] + 1e-6 * tref:
        raise MeasureError(f"the window ends at {stop * 1e9:.3f} ns, after the record")
    start = stop - window * gate * tref
    if start < t[0] - 1e-6 * tref:
        raise MeasureError(
            f"record is {(stop - t[0]) * 1e9:.3f} ns long, the window needs "
            f"{(stop - start) * 1e9:.3f} ns")
    start = max(start, t[0])
    cycles = window * gate

    # edges
    def rising(name):
        return wv.crossings(t, waves[name], half, "rise")

    ref_in = rising("ref_in")
    ref_clk = rising("ref_clk")
    ref_clk_fall = wv.crossings(t, waves["ref_clk"], half, "fall")
    ref_pd = rising("ref_pd")
    div = rising("div")
    inj = rising("inj")
    # A run with a behavioural ring has no out0, and gives no latency or jitter.
    has_ring = "out0" in waves
    out0 = rising("out0") if has_ring else None

    # phase at the detector
    reference = _within(ref_pd, start, stop)
    _require(reference.size, cycles - 1, "ref_pd rising edges in the window")
    _require(div.size, 1, "div rising edges in the record")
    offsets = _nearest(div, reference) - reference
    phase_offset = float(np.mean(offsets))
    phase_worst = float(np.max(np.abs(offsets)))

    # latency
    launch = _within(ref_in, start, stop)
    _require(launch.size, cycles - 1, "ref_in rising edges in the window")
    latency = dj_pp = float("nan")
    if has_ring:
        latency, dj_pp = _latency_jitter(out0, launch, start, stop, cycles, window, gate, tref)

    # power
    power = -wv.mean_over(t, waves["i_core"], start, stop) * vdd
    if power <= 0:
        raise MeasureError(
            "supply current flows into the source on average, so its sign or column "
            "is wrong (ngspice reports a delivering source as negative)")

    # codes
    clock = _within(ref_clk, start, stop)
    _require(clock.size, cycles - 1, "ref_clk rising edges in the window")
    fine = decode(waves, FINE, clock, vdd)
    dly = decode(waves, DLY, clock, vdd)
    if inj.size:
        gated_edge = np.abs(_nearest(inj, clock) - clock) > tref / 4
    else:
        gated_edge = np.ones(clock.size, dtype=bool)
    dly_base = dly - lag * gated_edge
    fine_span = int(np.ptp(fine))
    dly_span = int(np.ptp(dly_base))

    # detector signs
    falls = _within(ref_clk_fall, start, stop)
    decision = np.searchsorted(ref_clk, falls) - 1
    falls = falls[decision >= 0]
    started = ref_clk[decision[decision >= 0]]
    _require(falls.size, cycles - 1, "ref_clk falling edges in the window")
    if inj.size:
        pulsed = np.abs(_nearest(inj, started) - started) <= tref / 4
    else:
        pulsed = np.zeros(started.size, dtype=bool)
    early = wv.sample(t, waves["early"], falls) > half
    gated = ~pulsed
    signs = {
        "gated_early": int(np.sum(early & gated)),
        "gated_late": int(np.sum(~early & gated)),
        "injected_early": int(np.sum(early & pulsed)),
        "injected_late": int(np.sum(~early & pulsed)),
    }

    # lock
    lock_codes = fine_span <= CODE_SPAN and dly_span <= CODE_SPAN
    lock_signs = all(signs[name] > 0 for name in signs)
    lock_phase = abs(phase_offset) <= PHASE_LIMIT and phase_worst <= RESIDUAL_LIMIT
    locked = lock_codes and lock_signs and lock_phase

    return {
        "locked": int(locked),
        "static_phase_error_ps": abs(phase_offset) * 1e12,
        "phase_offset_ps": phase_offset * 1e12,
        "phase_worst_ps": phase_worst * 1e12,
        "latency_ps": latency * 1e12,
        "dj_pp_ps": dj_pp * 1e12,
        "power_mw": power * 1e3,
        "fine": int(fine[-1]),
        "fine_mean": float(np.mean(fine)),
        "dly": int(dly_base[-1]),
        "fine_span": fine_span,
        "dly_span": dly_span,
        **signs,
        "lock_codes": int(lock_codes),
        "lock_signs": int(lock_signs),
        "lock_phase": int(lock_phase),
    }


def count_check(waves, vdd, start, stop):
    """Ring periods and divided edges in each reference cycle from start to stop.

    A reference cycle runs from one ref_in rising edge to the next. The ring
    periods are the out0 rising edges in it and the divided edges the div
    rising edges. Returns the fewest and most of each over the cycles, which
    are 8 and 1 when the loop holds eight ring cycles a reference cycle.
    """
    t = waves["time"]
    half = vdd / 2
    ref = _within(wv.crossings(t, waves["ref_in"], half, "rise"), start, stop)
    _require(ref.size - 1, 1, "reference cycles in the window")
    out0 = wv.crossings(t, waves["out0"], half, "rise")
    div = wv.crossings(t, waves["div"], half, "rise")
    ring = np.diff(np.searchsorted(out0, ref))
    divided = np.diff(np.searchsorted(div, ref))
    return {"ring_per_ref_min": int(ring.min()), "ring_per_ref_max": int(ring.max()),
            "div_per_ref_min": int(divided.min()), "div_per_ref_max": int(divided.max()),
            "count_cycles": int(ring.size)}


def first_pulse_phase(waves, vdd, periods=8):
    """Phase of the first inj pulse on the free-running ring, in degrees.

    The pulse centre is compared with p0's falling edge extrapolated from the
    `periods` periods before the pulse, and the result is wrapped into
    (-180, 180], positive when the pulse comes after the fall.
    """
    t = waves["time"]
    half = vdd / 2
    rises = wv.crossings(t, waves["inj"], half, "rise")
    falls = wv.crossings(t, waves["inj"], half, "fall")
    if rises.size == 0:
        raise MeasureError("no inj pulse in the record")
    ends = falls[falls > rises[0]]
    if ends.size == 0:
        raise MeasureError("the first inj pulse does not end")
    centre = 0.5 * (rises[0] + ends[0])
    p0 = wv.crossings(t, waves["p0"], half, "fall")
    before = p0[p0 < rises[0]]
    _require(before.size - 1, periods, "p0 periods before the first pulse")
    period = (before[-1] - before[-1 - periods]) / periods
    turn = (centre - before[-1]) / period
    turn -= np.floor(turn + 0.5)
    if turn <= -0.5:
        turn += 1.0
    return float(360 * turn)


def step_recovery(waves, vdd, tref, step_time, cycles, before):
    """Output phase against the reference, a row a reference cycle after a phase step.

    Each ref_in rising edge is paired with the out0 rising edge that follows it
    by about the pre-step latency, and with the div edge nearest its ref_pd
    edge. out0_ps and div_ps are those delays from ref_in less their mean over
    the `before` edges ahead of `step_time`, so a reference that steps later
    by 50 ps reads about -50 ps on the first row.
    """
    t = waves["time"]
    half = vdd / 2
    ref_in = wv.crossings(t, waves["ref_in"], half, "rise")
    ref_pd = wv.crossings(t, waves["ref_pd"], half, "rise")
    div = wv.crossings(t, waves["div"], half, "rise")
    out0 = wv.crossings(t, waves["out0"], half, "rise")
    early = ref_in[ref_in < step_time][-before:]
    after = ref_in[ref_in >= step_time][:cycles]
    _require(early.size, before, "ref_in edges before the step")
    _require(after.size, cycles, "ref_in edges after the step")
    _require(out0.size, 2, "out0 rising edges")
    _require(div.size, 1, "div rising edges")

    # pre-step latency, unwrapped around its circular mean
    period = float(np.median(np.diff(out0[(out0 > early[0]) & (out0 < early[-1])])))
    follow = np.clip(np.searchsorted(out0, early), 0, out0.size - 1)
    delays = out0[follow] - early
    centre = np.angle(np.mean(np.exp(2j * np.pi * delays / period))) * period / (2 * np.pi)

    def out0_delay(edges):
        return _nearest(out0, edges + centre) - edges

    def div_delay(edges):
        index = np.searchsorted(ref_pd, edges)
        if np.any(index >= ref_pd.size):
            raise MeasureError("a ref_in edge has no ref_pd edge after it")
        return _nearest(div, ref_pd[index]) - edges

    out0_mean = float(np.mean(out0_delay(early)))
    div_mean = float(np.mean(div_delay(early)))
    clock = wv.crossings(t, waves["ref_clk"], half, "rise")
    index = np.clip(np.searchsorted(clock, after), 0, clock.size - 1)
    fine = decode(waves, FINE, clock[index], vdd)
    dly = decode(waves, DLY, clock[index], vdd)
    rows = []
    for k, (edge, a, b) in enumerate(zip(after, out0_delay(after), div_delay(after))):
        rows.append({"cycle": k + 1, "time_ns": edge * 1e9, "out0_ps": (a - out0_mean) * 1e12,
                     "div_ps": (b - div_mean) * 1e12, "fine": int(fine[k]), "dly": int(dly[k])})
    return rows


def write_step_csv(path, rows):
    columns = ("cycle", "time_ns", "out0_ps", "div_ps", "fine", "dly")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(_format(row[name]) for name in columns) + "\n")


def _format(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.4f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nemil.loopmeas",
        description="Measure the closed-loop bench from its wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V")
    parser.add_argument("--tref-ns", type=float, required=True, help="reference period in ns")
    parser.add_argument("--gate", type=int, required=True, help="reference cycles a gating period")
    parser.add_argument("--window", type=int, required=True, help="gating periods measured")
    parser.add_argument("--stop-ns", type=float, help="end of the window (default: end of record)")
    parser.add_argument("--lag", type=int, default=0, help="set lag in trim codes (default: 0)")
    parser.add_argument("--names", nargs="+", default=list(NAMES),
                        help="vector names in file order (default: %(default)s)")
    parser.add_argument("--loop-deck", action="store_true",
                        help="the file comes from benches/loop.sp, whose names are known")
    args = parser.parse_args(argv)
    if args.loop_deck:
        args.names = list(LOOP_NAMES)

    missing = [name for name in NAMES if name not in args.names]
    if missing:
        parser.error("--names lacks " + ", ".join(missing))
    try:
        data = wv.read_wrdata(args.file, args.names)
        stop = None if args.stop_ns is None else args.stop_ns * 1e-9
        figures = measure_loop(data, args.vdd, args.tref_ns * 1e-9, args.gate, args.window,
                               stop=stop, lag=args.lag)
    except (OSError, ValueError) as error:
        print(f"loopmeas: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
