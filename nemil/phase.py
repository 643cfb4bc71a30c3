"""Phase response of the ring to single injection pulses: stable zeros, lag and pull."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from nemil import deck as cn
from nemil import waves as wv

# pulses of the phase-response deck
UNIFORM_PULSES = 16
DENSE_PULSES = 16
DENSE_FROM_PS = -260
DENSE_TO_PS = -40

# Shifts within this band of zero (the flat stretch while p0 is low) count as neither
# sign, so that ripple of a few tenths of a ps there gives no extra lock points.
DEADBAND_PS = 0.5
MIN_SLOPE = 0.12
CYCLES = 8

# each shift is the mean over falls LATER to LATER + READINGS - 1 after the pulse's fall
LATER = 8
READINGS = 3

# The deck's code search runs on until its falls are in, and a measure of them fails
# while they are not. Any other failed measure fails the run.
SEARCH_MEASURE = re.compile(r"^\s*meas\S* tran (tfirst|tlast) when .* td=\S+ failed!", re.M | re.I)

COLUMNS = ("phase_deg", "tau_ps", "shift_p0_ps", "shift_tap_ps", "uniform")


def read_response(path):
    """Columns of ring_phase.csv as arrays; every column and every value must be there."""
    path = Path(path)
    if not path.is_file():
        raise cn.BenchError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise cn.BenchError(f"{path} is empty")
    names = lines[0].split(",")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise cn.BenchError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise cn.BenchError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise cn.BenchError(f"{path} line {number} is not a row of numbers") from None
    if not rows:
        raise cn.BenchError(f"{path} holds no pulses")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise cn.BenchError(f"{path} holds a value that is not a number")
    return {name: data[:, names.index(name)] for name in COLUMNS}


def train_response(waves, vdd, free_from, uniform_count, pulse_count, later=LATER,
                   readings=READINGS):
    """Response table of a pulse train in one transient, in the columns of read_response.

    The free period is the mean over the falls of p0 from free_from up to the first
    pulse. Each pulse is placed against the fall at or before its centre, extrapolated
    from the last fall before it by whole free periods, and its shift is the mean lead
    of falls later on over that extrapolation. The tap is read in the same way, its free
    delay after each of those falls. The first uniform_count pulses are the uniform ones.
    """
    time = waves["time"]
    half = vdd / 2
    falls = wv.crossings(time, waves["p0"], half, "fall")
    taps = wv.crossings(time, waves["tap"], half, "rise")
    starts = wv.crossings(time, waves["inj"], half, "rise")
    ends = wv.crossings(time, waves["inj"], half, "fall")
    if starts.size != pulse_count or ends.size != pulse_count:
        raise cn.BenchError(f"the train holds {starts.size} pulse starts and {ends.size} "
                            f"ends, expected {pulse_count}")
    if np.any(ends <= starts) or np.any(starts[1:] <= ends[:-1]):
        raise cn.BenchError("the pulses of the train do not alternate start and end")

    # free period
    free = falls[(falls >= free_from) & (falls < starts[0])]
    if free.size > 1:
        free = free[free < starts[0] - np.median(np.diff(free)) / 4]
    if free.size < 5:
        raise cn.BenchError(f"{free.size} free falls before the first pulse, at least 5 needed")
    period = (free[-1] - free[0]) / (free.size - 1)
    free_periods = np.diff(free)
    if free_periods.max() - free_periods.min() > 0.01 * period:
        raise cn.BenchError("the free ring's period moves by more than 1 % before the first pulse")

    def lead(edges, reference):
        # reference minus the nearest edge, which must lie within half a period
        k = int(np.argmin(np.abs(edges - reference)))
        shift = reference - edges[k]
        if abs(shift) >= period / 2:
            raise cn.BenchError(f"no edge within half a period of {reference * 1e9:.4f} ns")
        return shift

    rows = {name: np.zeros(pulse_count) for name in COLUMNS}
    settled = -np.inf
    for j in range(pulse_count):
        # reference edges, before the pulse's switch opens
        before = starts[j] - period / 4
        p0_before, tap_before = falls[falls < before], taps[taps < before]
        if p0_before.size == 0 or tap_before.size == 0:
            raise cn.BenchError(f"pulse {j} comes before any edge of p0 and tap")
        reference = p0_before[-1]
        if reference < settled:
            raise cn.BenchError(f"pulse {j} comes before the shift of the pulse before is read")
        tap_delay = (tap_before[-1] - reference) % period
        centre = (starts[j] + ends[j]) / 2
        edge = reference + period * np.floor((centre - reference) / period)
        tau = edge - centre
        tau -= period * np.floor(tau / period + 0.5)

        # shifts
        reads = edge + np.arange(later, later + readings) * period
        horizon = reads[-1] + tap_delay + period / 4
        if horizon > time[-1] or (j + 1 < pulse_count and horizon > starts[j + 1]):
            raise cn.BenchError(f"the shift of pulse {j} is not read before the next pulse or the end")
        settled = reads[-1] - period / 4
        rows["shift_p0_ps"][j] = 1e12 * np.mean([lead(falls, value) for value in reads])
        rows["shift_tap_ps"][j] = 1e12 * np.mean([lead(taps, value + tap_delay) for value in reads])
        rows["tau_ps"][j] = 1e12 * tau
        rows["phase_deg"][j] = 360 * ((centre - edge) / period % 1)
        rows["uniform"][j] = 1.0 if j < uniform_count else 0.0
    rows["period_ps"] = 1e12 * period
    return rows


def write_response(path, table):
    """The response table as read_response reads it, sorted by phase."""
    order = np.argsort(table["phase_deg"], kind="stable")
    lines = [",".join(COLUMNS)]
    lines += [",".join(f"{table[name][k]:.6f}" for name in COLUMNS) for k in order]
    Path(path).write_text("\n".join(lines) + "\n")


def stable_zeros(phase_deg, advance_ps, deadband_ps=DEADBAND_PS):
    """Changes from advance to delay as the pulse moves later, once round the cycle.

    Points within deadband_ps of zero take the sign of the point before them.
    """
    phase = np.asarray(phase_deg, dtype=float) % 360
    advance = np.asarray(advance_ps, dtype=float)
    if phase.size < 4 or phase.size != advance.size:
        raise cn.BenchError("phase response needs at least four pulses across the cycle")
    order = np.argsort(phase, kind="stable")
    signs = [int(np.sign(value)) if abs(value) > deadband_ps else 0 for value in advance[order]]
    if not any(signs):
        return 0

    # start at a signed point, so that the wrap is counted exactly once
    first = next(k for k, sign in enumerate(signs) if sign)
    zeros = 0
    last = signs[first]
    for step in range(1, len(signs) + 1):
        sign = signs[(first + step) % len(signs)]
        if sign == 0:
            continue
        if last == 1 and sign == -1:
            zeros += 1
        last = sign
    return zeros


def lag_at_slope(tau_ps, advance_ps, min_slope=MIN_SLOPE):
    """Smallest advance at which the response is min_slope ps per ps steep.

    tau is the time from the pulse centre to p0's free fall, so the latest pulse has
    the most negative tau. The slope of advance against tau is taken between
    neighbours, walking up from the latest pulse, and the lag is interpolated between
    the middles of the last shallow step and the first steep one. Returns the lag,
    the tau of that point and the largest slope seen.
    """
    tau = np.asarray(tau_ps, dtype=float)
    advance = np.asarray(advance_ps, dtype=float)
    if tau.size < 3 or tau.size != advance.size:
        raise cn.BenchError("the lag needs at least three pulses on the tail of the fall")
    order = np.argsort(tau, kind="stable")
    tau, advance = tau[order], advance[order]
    if np.any(np.diff(tau) <= 0):
        raise cn.BenchError("two pulses on the tail of the fall share one time")
    slopes = np.diff(advance) / np.diff(tau)
    middles_tau = (tau[1:] + tau[:-1]) / 2
    middles_advance = (advance[1:] + advance[:-1]) / 2
    steep = np.nonzero(slopes >= min_slope)[0]
    if steep.size == 0:
        raise cn.BenchError(f"the tail of the fall is nowhere {min_slope} ps per ps steep, "
                            f"at most {slopes.max():.3f}: start the window earlier")
    k = int(steep[0])
    if k == 0:
        raise cn.BenchError("the window starts on the steep side: start it later")
    share = (min_slope - slopes[k - 1]) / (slopes[k] - slopes[k - 1])
    lag = middles_advance[k - 1] + share * (middles_advance[k] - middles_advance[k - 1])
    where = middles_tau[k - 1] + share * (middles_tau[k] - middles_tau[k - 1])
    return float(lag), float(where), float(slopes.max())


def pull_pct(advance_ps, period_ps, cycles=CYCLES):
    """Largest advance of one pulse as a share of cycles free periods, in percent."""
    advance = np.asarray(advance_ps, dtype=float)
    if advance.size == 0 or not period_ps > 0:
        raise cn.BenchError("pull needs pulses and a positive period")
    return 100 * max(float(advance.max()), 0.0) / (cycles * period_ps)


def measure(table, f_mhz):
    """Figures of one response table, from the deck's free-running frequency."""
    if not f_mhz > 0:
        raise cn.BenchError("the free-running ring gave no frequency")
    period_ps = 1e6 / f_mhz
    uniform = table["uniform"] > 0.5
    if np.count_nonzero(uniform) < 16:
        raise cn.BenchError("fewer than 16 pulses across the cycle")
    if np.count_nonzero(~uniform) < 3:
        raise cn.BenchError("fewer than three pulses on the tail of the fall")
    advance = table["shift_p0_ps"]
    lag, where, steepest = lag_at_slope(table["tau_ps"][~uniform], advance[~uniform])
    return {
        "stable_zeros": stable_zeros(table["phase_deg"][uniform], advance[uniform]),
        "lag_ps": lag,
        "lag_tau_ps": where,
        "slope_max": steepest,
        "pull_fast_pct": pull_pct(advance, period_ps),
        "pull_slow_pct": pull_pct(-advance, period_ps),
        "advance_max_ps": float(advance.max()),
        "delay_max_ps": float(-advance.min()),
        "tap_shift_error_ps": float(np.abs(table["shift_tap_ps"] - advance).max()),
    }


def pulsegen_text():
    """The loop bench's pulse generator deck at trim code 128 alone, whose width it prints."""
    circuit = cn.strip_control(cn.template("pulsegen.sp"))
    control = cn.template("loop_pulsegen.sp")
    codes = re.compile(r"^foreach code 0 128 255$", re.M)
    if len(codes.findall(control)) != 1:
        raise cn.BenchError("loop_pulsegen.sp has no single loop over codes 0, 128 and 255")
    control = codes.sub("foreach code 128", control)
    return cn.with_circuit(control, circuit)


def pulse_width(corner):
    figures, _ = corner.run("pulsegen", pulsegen_text(), expect=("pulse_width_ps",))
    return figures["pulse_width_ps"]


def run(corner):
    width_ps = pulse_width(corner)

    pulses = UNIFORM_PULSES + DENSE_PULSES
    text = cn.fill_params(cn.template("ring_train.sp"), {
        "phase_count": UNIFORM_PULSES, "dense_count": DENSE_PULSES,
        "dense_from_ps": DENSE_FROM_PS, "dense_to_ps": DENSE_TO_PS, "width_ps": f"{width_ps:.1f}",
        "later": LATER})
    deck, folder = corner.run("phase", text, may_fail=SEARCH_MEASURE, expect=(
        "f_mhz", "code600_band", "code600_coarse", "code600_fine", "free_from_ns", "pulse_count"))
    if deck["pulse_count"] != pulses:
        raise cn.BenchError(f"the deck placed {deck['pulse_count']:g} pulses, expected {pulses}")
    try:
        waves = wv.read_wrdata(folder / "ring_train.txt", ("p0", "tap", "inj"))
    except (OSError, wv.WaveFormatError) as error:
        raise cn.BenchError(str(error)) from None
    table = train_response(waves, corner.vdd, 1e-9 * deck["free_from_ns"], UNIFORM_PULSES, pulses)
    write_response(folder / "ring_phase.csv", table)
    figures = measure(read_response(folder / "ring_phase.csv"), deck["f_mhz"])
    figures.update({"width_ps": width_ps, "f_mhz": deck["f_mhz"], "code_band": deck["code600_band"],
                    "code_coarse": deck["code600_coarse"], "code_fine": deck["code600_fine"],
                    "free_period_ps": table["period_ps"]})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nemil.phase",
                                     description="Phase response of the ring at one corner.")
    parser.add_argument("--corner", choices=sorted(cn.HAND_CORNERS),
                        help="corner of a hand run outside the sign-off tool")
    parser.add_argument("--dir", help="run folder of a hand run")
    args = parser.parse_args(argv)
    corner = None
    try:
        corner = cn.corner_from_environment(args)
        figures = run(corner)
    except (cn.BenchError, OSError, ValueError) as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = sum(corner.cpu.values())
    for part, seconds in corner.cpu.items():
        figures[f"cpu_{part}_s"] = seconds
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = nan")
    return 0


if __name__ == "__main__":
    sys.exit(main())
