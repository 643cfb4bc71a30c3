"""Impulse sensitivity of the ring from small charge kicks into p0, and the injection switch's charge.

One transient kicks p0 of the free-running ring at 32 phases and reads each kick's
shift from the edges of p0 and of the divider clock. A short deck of the injection
switch alone gives the charge it takes from p0 with the pulse centred at 32 phases,
and a ramp deck gives p0's node capacitance for qmax.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from nemil import deck as cn
from nemil import isf
from nemil import waves as wv
from nemil.plan import read_plan

# kicks
KICKS = 32
HALVES = 4
DQ_FC = 2.0
KICK_SIGMA_PS = 10
GAP = 2
SKIP = GAP - 1
SETTLE_NS = 36.0
FREE_PERIODS = 2
STEP_LIMIT = "10p"

# acceptance
HALVING_LIMIT_PCT = 5.0
# p0 against the tap, as a share of the largest shift
TAP_LIMIT_PCT = 3.0
RESIDUAL_LIMIT_PS = 0.2

# switch deck
SWITCH_POINTS = 32
WIDTH_TOLERANCE_PS = 0.5
CENTRE_TOLERANCE_PS = 1.0

# p3, n3, n0 and the bias lines give the noise deck its bias points
WAVES = ("p0", "tap", "p3", "n3", "n0", "vbp", "vbn")
COLUMNS = ("theta_rad", "dq_c", "advance_p0_s", "advance_tap_s")


# shift reading

def crossings(time, values, level, edge):
    """Crossing times of level, from a cubic through the two samples either side.

    Steps that follow the truncation error are far longer than an edge's curvature
    allows for a straight line between two samples, so each crossing of the linear
    reading is refined on the cubic through four samples.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    rough = wv.crossings(time, values, level, edge)
    index = np.searchsorted(time, rough) - 1
    refined = rough.copy()
    for k, (start, guess) in enumerate(zip(index, rough)):
        if start < 1 or start + 2 >= time.size:
            continue
        span = slice(start - 1, start + 3)
        origin, scale = time[start], time[start + 1] - time[start]
        coefficients = np.polyfit((time[span] - origin) / scale, values[span] - level, 3)
        derivative = np.polyder(coefficients)
        x = (guess - origin) / scale
        for _ in range(6):
            slope = np.polyval(derivative, x)
            if slope == 0:
                break
            x -= np.polyval(coefficients, x) / slope
        if 0 <= x <= 1:
            refined[k] = origin + x * scale
    return refined


def cycle_numbers(edges, period):
    """Whole cycles of each edge after the first, for edges that move by far less than
    half a period; two edges in one cycle, or a cycle skipped by more than one, fail."""
    steps = np.diff(edges) / period
    if np.any(steps < 0.5) or np.any(steps > 1.5):
        where = int(np.flatnonzero((steps < 0.5) | (steps > 1.5))[0])
        raise cn.BenchError(f"edges {where} and {where + 1} lie {steps[where]:.3f} periods apart")
    return np.concatenate(([0], np.cumsum(np.rint(steps)))).astype(int)


def read_shifts(edges, kicks, period, skip=SKIP, residual_limit=RESIDUAL_LIMIT_PS * 1e-12):
    """Period and advance of every kick from one edge list.

    The edges of the free ring fall on a line of the common period, offset by a
    step at every kick. Edges less than skip periods after a kick are left out,
    and the line and the offsets are fitted by least squares over the rest, so
    that each kick is read against the extrapolation of the edges before it.
    A positive advance means the edges after the kick came earlier. Returns the
    period, the advances, the offset of the edges before each kick (the time of
    the free edge that the line gives for cycle 0) and the largest residual.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or not np.all(np.isfinite(edges)) \
            or not np.all(np.isfinite(kicks)):
        raise cn.BenchError("edges and kicks must be lists of finite times")
    if kicks.size == 0:
        raise cn.BenchError("no kicks to read")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise cn.BenchError("edges and kicks must rise in time")
    if not period > 0:
        raise cn.BenchError("the period must be positive")

    # edges kept, by the segment between kicks that they fall in
    cycles = cycle_numbers(edges, period)
    segment = np.searchsorted(kicks, edges)
    since = edges - np.concatenate(([-np.inf], kicks))[segment]
    keep = since >= skip * period
    counts = np.bincount(segment[keep], minlength=kicks.size + 1)
    if counts[0] < 2:
        raise cn.BenchError(f"{counts[0]} edges before the first kick, at least 2 needed")
    short = np.flatnonzero(counts[1:] < 1)
    if short.size:
        raise cn.BenchError(f"no edge read after kick {short[0]}, {skip} periods on")

    # least squares: one period, one offset a segment
    rows = np.count_nonzero(keep)
    matrix = np.zeros((rows, kicks.size + 2))
    matrix[:, 0] = cycles[keep]
    matrix[np.arange(rows), 1 + segment[keep]] = 1.0
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    fitted_period, offsets = solution[0], solution[1:]
    residual = float(np.max(np.abs(matrix @ solution - edges[keep])))
    if residual > residual_limit:
        raise cn.BenchError(f"an edge lies {residual * 1e12:.3f} ps off the fitted line")
    if abs(fitted_period / period - 1) > 0.01:
        raise cn.BenchError("the fitted period lies more than 1 % off the free period")
    advance = offsets[:-1] - offsets[1:]
    return float(fitted_period), advance, offsets[:-1], residual


def kick_phase(kicks, offsets, period):
    """Phase of each kick in radians after the free fall of p0 before it."""
    kicks = np.asarray(kicks, dtype=float)
    return 2 * math.pi * (((kicks - np.asarray(offsets)) / period) % 1.0)


# kick deck

def read_kick_list(path):
    """Centre times and charges of the kicks the deck placed."""
    path = Path(path)
    if not path.is_file():
        raise cn.BenchError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split(",") != ["kick", "centre_s", "charge_c", "sigma_s"]:
        raise cn.BenchError(f"{path} has no kick header")
    try:
        table = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise cn.BenchError(f"{path} holds a line that is not a row of numbers") from None
    if table.ndim != 2 or table.shape[0] == 0 or table.shape[1] != 4:
        raise cn.BenchError(f"{path} holds no kicks")
    if not np.array_equal(table[:, 0], np.arange(table.shape[0])):
        raise cn.BenchError(f"{path} does not count its kicks from 0")
    return table[:, 1], table[:, 2]


SHARES_LINE = re.compile(r"^compose shares values .*$", re.M)


def kick_deck(band, coarse, fine, period_ps, shares, halves=HALVES, dq_fc=DQ_FC,
              gap=GAP, step_limit=STEP_LIMIT, settle_ns=SETTLE_NS, sigma_ps=KICK_SIGMA_PS):
    kicks = len(shares)
    cycles = (FREE_PERIODS + 2) + (kicks + halves) * (gap + 1) + 4
    stop = settle_ns + cycles * period_ps * 1e-3
    text = cn.template("isf_kicks.sp")
    if len(SHARES_LINE.findall(text)) != 1:
        raise cn.BenchError("isf_kicks.sp has no single compose line of kick phases")
    text = SHARES_LINE.sub("compose shares values " + " ".join(f"{share:.6f}" for share in shares),
                           text)
    return cn.fill_params(text, {
        "band": band, "coarse": coarse, "fine": fine, "tsettle": f"{settle_ns}n",
        "periods": FREE_PERIODS, "tstop": f"{stop:.3f}n", "tmax": step_limit,
        "target_ps": f"{period_ps:.3f}", "kicks": kicks, "halves": halves,
        "gap": gap, "dq_fc": dq_fc, "kick_sigma_ps": sigma_ps})


def kick_table(waves, centres, charges, vdd, free_from, skip=SKIP):
    """Phase, charge and advance on p0 and on the tap of every kick, and the period."""
    time = waves["time"]
    half = vdd / 2
    falls = crossings(time, waves["p0"], half, "fall")
    rises = crossings(time, waves["tap"], half, "rise")
    falls, rises = falls[falls >= free_from], rises[rises >= free_from]
    free = falls[falls < centres[0]]
    if free.size < 3:
        raise cn.BenchError(f"{free.size} free falls of p0 before the first kick, at least 3 needed")
    guess = float(np.median(np.diff(free)))
    period, advance_p0, offsets, _ = read_shifts(falls, centres, guess, skip)
    _, advance_tap, _, _ = read_shifts(rises, centres, guess, skip)
    # a whole free cycle, well before the first kick, for the switch deck's drain
    whole = free[free + period < centres[0] - 100e-12]
    if whole.size == 0:
        raise cn.BenchError("no whole free cycle of p0 before the first kick")
    return {"theta_rad": kick_phase(centres, offsets, period), "dq_c": np.asarray(charges),
            "advance_p0_s": advance_p0, "advance_tap_s": advance_tap, "period_s": period,
            "free_fall_s": float(whole[-1])}


def halving_error(table, kicks):
    """Worst error, in percent, of the ratio of each half kick's shift to its full kick's.

    Each half kick (after the first kicks rows) is paired with the full kick of the
    nearest phase, and the ratio of advance per charge should be one.
    """
    theta, charge, advance = table["theta_rad"], table["dq_c"], table["advance_p0_s"]
    if theta.size <= kicks:
        raise cn.BenchError("no half kicks to check")
    worst = 0.0
    for k in range(kicks, theta.size):
        distance = np.abs((theta[:kicks] - theta[k] + math.pi) % (2 * math.pi) - math.pi)
        full = int(np.argmin(distance))
        if distance[full] > math.pi / 180:
            raise cn.BenchError(f"half kick {k - kicks} lies {math.degrees(distance[full]):.2f} "
                                f"degrees from its full kick")
        if advance[full] == 0:
            raise cn.BenchError(f"the full kick at {math.degrees(theta[full]):.1f} degrees moved nothing")
        ratio = (advance[k] / charge[k]) / (advance[full] / charge[full])
        worst = max(worst, abs(ratio - 1) * 100)
    return worst


def tap_error(table):
    """Largest difference between the advance on p0 and on the tap, in percent of the
    largest advance on p0."""
    p0, tap = table["advance_p0_s"], table["advance_tap_s"]
    scale = float(np.max(np.abs(p0)))
    if scale == 0:
        raise cn.BenchError("no kick moved the ring")
    return float(np.max(np.abs(tap - p0)) / scale * 100)


def write_table(path, table):
    lines = [",".join(COLUMNS)]
    lines += [",".join(f"{table[name][k]:.9e}" for name in COLUMNS)
              for k in range(table["theta_rad"].size)]
    Path(path).write_text("\n".join(lines) + "\n")


def gamma(table, qmax, kicks=KICKS):
    """Gamma of the full kicks, by the convention dphi * qmax / dq."""
    return isf.gamma_from_shifts(table["advance_p0_s"][:kicks], table["period_s"],
                                 table["dq_c"][:kicks], qmax)


def periodic(theta, where, values):
    """values sampled at where (radians), interpolated onto theta around the cycle."""
    return np.interp(theta, where, values, period=2 * math.pi)


# switch deck

def free_cycle(waves, fall, period):
    """Times from the fall and levels of p0 over one free cycle that starts at a fall."""
    time = waves["time"]
    inside = (time > fall) & (time < fall + period)
    if np.count_nonzero(inside) < 50:
        raise cn.BenchError("the free cycle of p0 holds fewer than 50 points")
    times = np.concatenate(([0.0], time[inside] - fall, [period]))
    levels = np.concatenate(([np.interp(fall, time, waves["p0"])], waves["p0"][inside],
                             [np.interp(fall + period, time, waves["p0"])]))
    return times, levels


def drain_source(times, levels, cycles):
    """A PWL voltage source on p0 that repeats one cycle, as the text of an include file.

    The last point of a cycle is dropped, since the first of the next stands for it.
    """
    period = times[-1]
    points = []
    for cycle in range(cycles):
        for when, level in zip(times[:-1], levels[:-1]):
            points.append(f"{cycle * period + when:.12e} {level:.6f}")
    points.append(f"{cycles * period:.12e} {levels[-1]:.6f}")
    lines = ["* generated by nemil/kicks.py: p0's free cycle, repeated",
             "vdrain p0 0 pwl("]
    lines += [f"+ {point}" for point in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def switch_charge(waves, vdd, period, points=SWITCH_POINTS):
    """Phase of each pulse centre and the charge the switch takes from p0 in that cycle.

    The charge is the drain current into the switch over one period centred on
    the pulse, so that the junction and overlap charges, which return by the end
    of the period, leave no trace.
    """
    time = waves["time"]
    rises = wv.crossings(time, waves["inj"], vdd / 2, "rise")
    falls = wv.crossings(time, waves["inj"], vdd / 2, "fall")
    if rises.size < points or falls.size < points:
        raise cn.BenchError(f"the switch deck gave {min(rises.size, falls.size)} pulses, "
                            f"expected {points}")
    rises, falls = rises[:points], falls[:points]
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise cn.BenchError("the pulses of the switch deck do not alternate rise and fall")
    centres = (rises + falls) / 2
    if centres[0] - period / 2 < time[0] or centres[-1] + period / 2 > time[-1]:
        raise cn.BenchError("the switch deck ends before the last pulse's cycle")
    current = -waves["drain"]
    charge = np.zeros(points)
    for k, centre in enumerate(centres):
        start, stop = centre - period / 2, centre + period / 2
        inside = (time > start) & (time < stop)
        times = np.concatenate(([start], time[inside], [stop]))
        values = np.concatenate(([np.interp(start, time, current)], current[inside],
                                 [np.interp(stop, time, current)]))
        charge[k] = np.trapezoid(values, times)
    theta = 2 * math.pi * ((centres / period) % 1.0)
    return theta, charge, falls - rises


def measure_switch(corner, waves, table, width_ps, points=SWITCH_POINTS):
    """Switch charge with the pulse at the plan's width on inj, centred at k / points of the cycle.

    The driver's rise and fall delays differ and its delay is not known ahead, so
    the width and the centres are read on the switch's gate and the source set
    again, at most twice, until the width lands within WIDTH_TOLERANCE_PS and the
    centres within CENTRE_TOLERANCE_PS of their phases.
    """
    period = table["period_s"]
    times, levels = free_cycle(waves, table["free_fall_s"], period)
    files = {"drain.inc": drain_source(times, levels, points + 3).encode()}
    source_ps, first_ps = width_ps, period * 1e12
    tried = []
    for attempt in range(3):
        text = cn.fill_params(cn.template("isf_switch.sp"), {
            "period_ps": f"{period * 1e12:.4f}", "points": points, "width_ps": f"{source_ps:.3f}",
            "first_ps": f"{first_ps:.3f}", "tstop": f"{(points + 2.5) * period * 1e9:.4f}n"})
        _, folder = corner.run("switch", text, expect=("switch_done",), files=files)
        try:
            switch = wv.read_wrdata(folder / "isf_switch.txt", ("p0", "inj", "drain"))
        except (OSError, wv.WaveFormatError) as error:
            raise cn.BenchError(str(error)) from None
        theta, charge, widths = switch_charge(switch, corner.vdd, period, points)
        miss_ps = float(np.mean(widths)) * 1e12 - width_ps
        grid = 2 * math.pi * np.arange(points) / points
        late = (theta - grid + math.pi) % (2 * math.pi) - math.pi
        late_ps = float(np.mean(late)) / (2 * math.pi) * period * 1e12
        if abs(miss_ps) <= WIDTH_TOLERANCE_PS and abs(late_ps) <= CENTRE_TOLERANCE_PS:
            return theta, charge, widths
        first_ps -= late_ps
        tried.append((source_ps, miss_ps))
        if len(tried) == 1:
            source_ps -= miss_ps
        else:
            (first, first_miss), (second, second_miss) = tried[-2:]
            source_ps = second - second_miss * (second - first) / (second_miss - first_miss)
    raise cn.BenchError(f"the pulse on inj is {miss_ps:+.2f} ps off the width {width_ps:.2f} ps "
                        f"and its centres {late_ps:+.2f} ps off their phases")


def measure_node(corner, band):
    figures, _ = corner.run("node", cn.fill_params(cn.template("isf_node.sp"), {"band": band}),
                            expect=("node_ff",))
    if not figures["node_ff"] > 0:
        raise cn.BenchError("p0 gave no positive node capacitance")
    return figures["node_ff"] * 1e-15


def measure(corner, band, coarse, fine, pulse_width_ps, period_ps=1e6 / 600, shares=None,
            halves=HALVES, gap=GAP, step_limit=STEP_LIMIT, dq_fc=DQ_FC):
    """Kicks, switch charge and node capacitance of p0 at one code of the corner.

    Returns the kick table (phase, charge, advance on p0 and on the tap of every
    kick, the full kicks first), the switch's phases and charges, qmax, the
    halving error and the difference between p0 and the tap, and writes isf.csv
    and switch.csv into the corner's folder. period_ps only sizes the run.
    """
    if shares is None:
        shares = [k / KICKS for k in range(KICKS)]
    kicks = len(shares)
    text = kick_deck(band, coarse, fine, period_ps, shares, halves=halves, dq_fc=dq_fc, gap=gap,
                     step_limit=step_limit)
    figures, folder = corner.run("kicks", text, expect=("period_ps", "kick_count"))
    if figures["kick_count"] != kicks + halves:
        raise cn.BenchError(f"the deck placed {figures['kick_count']:g} kicks, expected "
                            f"{kicks + halves}")
    try:
        waves = wv.read_wrdata(folder / "isf_kicks.txt", WAVES)
    except (OSError, wv.WaveFormatError) as error:
        raise cn.BenchError(str(error)) from None
    centres, charges = read_kick_list(folder / "isf_kicks.csv")
    if centres.size != kicks + halves:
        raise cn.BenchError(f"isf_kicks.csv holds {centres.size} kicks, expected {kicks + halves}")
    table = kick_table(waves, centres, charges, corner.vdd, SETTLE_NS * 1e-9, gap - 1)
    table["halving_error_pct"] = halving_error(table, kicks)
    table["tap_error_pct"] = tap_error(table)
    write_table(corner.folder / "isf.csv", table)

    # switch and node
    theta, charge, widths = measure_switch(corner, waves, table, pulse_width_ps)
    Path(corner.folder / "switch.csv").write_text(
        "theta_rad,q_c\n" + "".join(f"{a:.9e},{b:.9e}\n" for a, b in zip(theta, charge)))
    table["switch_theta_rad"], table["switch_q_c"] = theta, charge
    table["switch_width_s"] = float(np.mean(widths))
    node = measure_node(corner, band)
    table["node_f"] = node
    table["qmax_c"] = node * corner.vdd

    if table["halving_error_pct"] > HALVING_LIMIT_PCT:
        raise cn.BenchError(f"halving a kick changes its shift per charge by "
                            f"{table['halving_error_pct']:.2f} %, more than {HALVING_LIMIT_PCT} %")
    if table["tap_error_pct"] > TAP_LIMIT_PCT:
        raise cn.BenchError(f"p0 and the tap differ by {table['tap_error_pct']:.2f} % of the "
                            f"largest shift, more than {TAP_LIMIT_PCT} %")
    return table


def summary(table, kicks=KICKS):
    """The figures of a kick table that the hand entry prints."""
    qmax = table["qmax_c"]
    values = gamma(table, qmax, kicks)
    theta = table["theta_rad"][:kicks]
    top, bottom = int(np.argmax(values)), int(np.argmin(values))
    figures = {
        "period_ps": table["period_s"] * 1e12,
        "qmax_fc": qmax * 1e15,
        "node_ff": table["node_f"] * 1e15,
        "gamma_max": float(values[top]), "gamma_max_deg": math.degrees(theta[top]),
        "gamma_min": float(values[bottom]), "gamma_min_deg": math.degrees(theta[bottom]),
        "advance_max_ps": float(np.max(table["advance_p0_s"][:kicks]) * 1e12),
        "advance_min_ps": float(np.min(table["advance_p0_s"][:kicks]) * 1e12),
        "halving_error_pct": table["halving_error_pct"],
        "tap_error_pct": table["tap_error_pct"],
        "gamma_rms": isf.gamma_rms(theta, values),
    }
    ctilde = isf.fourier(theta, values, kmax=3)
    for k, value in enumerate(ctilde):
        figures[f"ctilde{k}_re"] = float(value.real)
        figures[f"ctilde{k}_im"] = float(value.imag)
        figures[f"ctilde{k}_abs"] = float(abs(value))

    # switch
    charge = periodic(theta, table["switch_theta_rad"], table["switch_q_c"])
    figures["switch_q_max_fc"] = float(np.max(table["switch_q_c"]) * 1e15)
    figures["switch_width_ps"] = table["switch_width_s"] * 1e12
    figures["lock_range_pct"] = isf.lock_range_pct(theta, values, charge, qmax)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemil.kicks",
                                     description="Impulse sensitivity of the ring at one corner.")
    parser.add_argument("--corner", choices=sorted(cn.HAND_CORNERS), required=True)
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--plan", required=True, help="plan.txt of a loop run at the corner")
    parser.add_argument("--gap", type=int, default=GAP, help="periods from kick to kick")
    parser.add_argument("--step", default=STEP_LIMIT, help="step limit of the kicks")
    args = parser.parse_args(argv)
    corner = None
    try:
        corner = cn.corner_from_environment(args)
        plan = read_plan(args.plan)
        table = measure(corner, plan["band"], plan["coarse"], plan["fine_start"],
                        plan["pulse_width_ps"], plan["start_period_ps"], gap=args.gap,
                        step_limit=args.step)
        figures = summary(table)
    except (cn.BenchError, OSError, ValueError) as error:
        print(f"kicks: {error}", file=sys.stderr)
        if corner is not None:
            print(f"cpu_s = {sum(corner.cpu.values()):.1f}")
        return 1
    for part in ("kicks", "switch", "node"):
        figures[f"cpu_{part}_s"] = corner.cpu.get(part, 0.0)
    figures["cpu_s"] = sum(corner.cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
