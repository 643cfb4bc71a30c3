import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nemil import loopmeas as lm
from nemil import waves as wv

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
TREF = 13.333e-9
GATE = 8
WINDOW = 2
CYCLES = 32
STOP = CYCLES * TREF
RISE = 20e-12

# reference and its derived edges, cycle n starting at FIRST + n * TREF
FIRST = 1e-9
CLK_DELAY = 0.15e-9
PD_DELAY = 0.3e-9
INJ_DELAY = 0.2e-9
DECIDED = 0.4e-9
CODE_DELAY = 1e-9
LATENCY = 250e-12
GATED = 3
GATED_DECISIONS = [n for n in range(CYCLES) if n % GATE == GATED]

# out0 period patterns, each returning the phase after seven periods
WIDE = [6e-12] + [-1e-12] * 6
NARROW = [-2e-12] + [0.5e-12] * 4
WIDE_PP = 7e-12
CHUNK_STARTS = (8 * 19 + 1, 8 * 27 + 1)


def ramps(changes, initial):
    """Points of a signal ramping to each value at each time, RISE wide."""
    times, values = [0.0], [initial]
    value = initial
    for time, new in sorted(changes):
        if new == value or time + RISE >= STOP:
            continue
        times += [time - RISE / 2, time + RISE / 2]
        values += [value, new]
        value = new
    times.append(STOP)
    values.append(value)
    return np.array(times), np.array(values)


def clock(rises, high):
    return ramps([(r, VDD) for r in rises] + [(r + high, 0.0) for r in rises], 0.0)


def early_signs(gated=(1, 0, 1, 0), injected=None):
    signs = [int(n % 2 == 0) if injected is None else injected for n in range(CYCLES)]
    for k, n in enumerate(GATED_DECISIONS):
        signs[n] = gated[k]
    return signs


def periods_to_shift(patterns):
    deltas = np.zeros(8 * CYCLES)
    for start, pattern in patterns:
        deltas[start:start + len(pattern)] += pattern
    return np.concatenate(([0.0], np.cumsum(deltas)[:-1]))


def loop_case(offset=3e-12, fine=None, dly=None, early=None, shift=None,
              latency=LATENCY, current=(-4e-3, -2e-3)):
    """Waves of a closed-loop run with known figures, on one shared time grid."""
    cycle = np.arange(CYCLES)
    ref = FIRST + cycle * TREF
    offset = np.broadcast_to(offset, (CYCLES,))
    fine = 70 + cycle % 3 if fine is None else np.asarray(fine)
    dly = 131 + cycle % 2 if dly is None else np.asarray(dly)
    early = early_signs() if early is None else early
    shift = np.zeros(8 * CYCLES) if shift is None else shift

    signals = {
        "ref_in": clock(ref, 0.4 * TREF),
        "ref_clk": clock(ref + CLK_DELAY, 0.4 * TREF),
        "ref_pd": clock(ref + PD_DELAY, 0.35 * TREF),
        "div": clock(ref + PD_DELAY + offset, 0.45 * TREF),
        "early": ramps([(r + DECIDED, VDD * s) for r, s in zip(ref, early)], 0.0),
        "inj": clock(ref[cycle % GATE != GATED] + INJ_DELAY, 100e-12),
    }
    ring = (ref[:, None] + latency + np.arange(8) * TREF / 8).ravel() + shift
    signals["out0"] = clock(ring, 0.45 * TREF / 8)
    signals["out180"] = clock(ring + TREF / 16, 0.45 * TREF / 8)

    # codes change after each ref_clk edge
    change = ref + CLK_DELAY + CODE_DELAY
    for bus, codes in (("fine", fine), ("dly", dly)):
        width = len(lm.FINE) if bus == "fine" else len(lm.DLY)
        for bit in range(width):
            levels = VDD * ((codes >> bit) & 1)
            signals[f"{bus}{bit}"] = ramps(list(zip(change, levels)), levels[0])

    # Current is high over the first quarter of each cycle, and sampled densely
    # there, so a plain mean over samples would miss the time-weighted one.
    high, low = current
    changes = [(r - FIRST + TREF / 4, low) for r in ref]
    changes += [(r - FIRST + TREF, high) for r in ref]
    signals["i_core"] = ramps(changes, high)
    dense = np.concatenate([np.linspace(r - FIRST, r - FIRST + TREF / 4, 40)[1:-1] for r in ref])

    grid = np.unique(np.concatenate([dense] + [t for t, _ in signals.values()]))
    waves = {"time": grid}
    for name in lm.NAMES:
        t, v = signals[name]
        waves[name] = np.interp(grid, t, v)
    return waves


def measure(waves, window=WINDOW):
    return lm.measure_loop(waves, VDD, TREF, GATE, window)


# locked run

def test_locked_case():
    figures = measure(loop_case())
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(3.0, abs=1e-4)
    assert figures["phase_offset_ps"] == pytest.approx(3.0, abs=1e-4)
    assert figures["phase_worst_ps"] == pytest.approx(3.0, abs=1e-4)
    assert figures["latency_ps"] == pytest.approx(250.0, abs=1e-4)
    assert figures["dj_pp_ps"] == pytest.approx(0.0, abs=1e-4)
    assert figures["power_mw"] == pytest.approx(3.0, abs=1e-4)
    assert (figures["fine"], figures["dly"]) == (70, 131)
    assert (figures["fine_span"], figures["dly_span"]) == (2, 1)
    # fine cycles 70, 71, 72: the window's 32 edges hold twelve at 70 and ten each at 71 and 72
    assert figures["fine_mean"] == pytest.approx((12 * 70 + 10 * 71 + 10 * 72) / 32)
    assert (figures["gated_early"], figures["gated_late"]) == (1, 1)
    assert (figures["injected_early"], figures["injected_late"]) == (8, 6)


def test_codes_read_bit_zero_first():
    cycle = np.arange(CYCLES)
    figures = measure(loop_case(fine=np.full(CYCLES, 0b0000101),
                                dly=np.where(cycle < 31, 0b00000011, 0b11000000)))
    assert figures["fine"] == 5
    assert figures["dly"] == 3


# unlocked runs

def test_codes_still_moving():
    figures = measure(loop_case(fine=60 + np.arange(CYCLES)))
    assert figures["locked"] == 0
    assert figures["lock_codes"] == 0
    assert (figures["lock_signs"], figures["lock_phase"]) == (1, 1)
    assert figures["fine"] == 90
    assert figures["fine_span"] == 15


def test_dly_span_of_three():
    figures = measure(loop_case(dly=131 + np.arange(CYCLES) % 4))
    assert figures["dly_span"] == 3
    assert figures["locked"] == 0


@pytest.mark.parametrize("sign", [0, 1])
def test_gated_signs_all_equal(sign):
    figures = measure(loop_case(early=early_signs(gated=(sign,) * 4)))
    assert figures["locked"] == 0
    assert figures["lock_signs"] == 0
    assert (figures["gated_early"], figures["gated_late"]) == (2 * sign, 2 - 2 * sign)
    assert (figures["injected_early"], figures["injected_late"]) == (8, 6)


def test_injected_signs_all_equal():
    figures = measure(loop_case(early=early_signs(injected=0)))
    assert figures["locked"] == 0
    assert (figures["injected_early"], figures["injected_late"]) == (0, 14)
    assert (figures["gated_early"], figures["gated_late"]) == (1, 1)


@pytest.mark.parametrize("offset_ps, locked", [(40, 0), (-40, 0), (26, 0), (24, 1), (-24, 1)])
def test_phase_error(offset_ps, locked):
    figures = measure(loop_case(offset=offset_ps * 1e-12))
    assert figures["phase_offset_ps"] == pytest.approx(offset_ps, abs=1e-4)
    assert figures["static_phase_error_ps"] == pytest.approx(abs(offset_ps), abs=1e-4)
    assert figures["locked"] == locked


@pytest.mark.parametrize("worst_ps, locked", [(52.0, 0), (-52.0, 0), (48.0, 1), (-48.0, 1)])
def test_one_pair_beyond_the_residual(worst_ps, locked):
    offset = np.full(CYCLES, 2e-12)
    offset[22] = worst_ps * 1e-12
    figures = measure(loop_case(offset=offset))
    assert figures["static_phase_error_ps"] < 6.0
    assert figures["phase_worst_ps"] == pytest.approx(abs(worst_ps), abs=1e-4)
    assert figures["lock_phase"] == locked
    assert figures["locked"] == locked


# jitter and latency

@pytest.mark.parametrize("first, second", [(WIDE, NARROW), (NARROW, WIDE)])
def test_jitter_worst_gating_period(first, second):
    shift = periods_to_shift(zip(CHUNK_STARTS, (first, second)))
    figures = measure(loop_case(shift=shift))
    # 7 ps in the worse period, 2.5 ps in the other, 8 ps across both
    assert figures["dj_pp_ps"] == pytest.approx(WIDE_PP * 1e12, abs=1e-4)
    assert figures["latency_ps"] == pytest.approx(250.0, abs=1e-4)
    assert figures["locked"] == 1


def test_latency_across_the_period_wrap():
    shift = np.repeat(np.where(np.arange(CYCLES) % 2 == 0, 5e-12, -5e-12), 8)
    figures = measure(loop_case(shift=shift, latency=2e-12))
    assert figures["latency_ps"] == pytest.approx(2.0, abs=1e-4)


def test_latency_uses_rising_edges():
    figures = measure(loop_case(latency=700e-12))
    assert figures["latency_ps"] == pytest.approx(700.0, abs=1e-4)


# power

def test_power_scales_with_current():
    figures = measure(loop_case(current=(-8e-3, -4e-3)))
    assert figures["power_mw"] == pytest.approx(6.0, abs=2e-4)


def test_current_of_wrong_sign_fails():
    with pytest.raises(lm.MeasureError, match="sign"):
        measure(loop_case(current=(4e-3, 2e-3)))


# too little to judge

def test_window_longer_than_record_fails():
    with pytest.raises(lm.MeasureError, match="window needs"):
        measure(loop_case(), window=5)


@pytest.mark.parametrize("name, match", [("ref_pd", "ref_pd"), ("div", "div"),
                                         ("ref_clk", "ref_clk"), ("ref_in", "ref_in"),
                                         ("out0", "out0")])
def test_missing_edges_fail(name, match):
    waves = loop_case()
    waves[name] = np.zeros_like(waves[name])
    with pytest.raises(lm.MeasureError, match=match):
        measure(waves)


def test_ring_stopping_early_fails():
    waves = loop_case()
    waves["out0"][waves["time"] > 20 * TREF] = 0.0
    with pytest.raises(lm.MeasureError, match="out0"):
        measure(waves)


# command line

ARGS = ["--vdd", "1.2", "--tref-ns", "13.333", "--gate", "8", "--window", "2"]


def run_main(argv, capsys):
    code = lm.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def locked_waves():
    return loop_case()


@pytest.mark.parametrize("header", [False, True])
def test_command_line_on_file(tmp_path, capsys, locked_waves, header):
    path = tmp_path / "loop.txt"
    wv.write_wrdata(path, locked_waves["time"],
                    {name: locked_waves[name] for name in lm.NAMES}, header=header)
    code, out, err = run_main([str(path), *ARGS], capsys)
    assert code == 0, err
    figures = parse(out)
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(3.0, abs=1e-3)
    assert figures["latency_ps"] == pytest.approx(250.0, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(3.0, abs=1e-3)
    assert figures["fine"] == 70


def test_command_line_follows_names(tmp_path, capsys, locked_waves):
    names = list(reversed(lm.NAMES))
    path = tmp_path / "reversed.txt"
    wv.write_wrdata(path, locked_waves["time"], {name: locked_waves[name] for name in names})
    code, out, err = run_main([str(path), *ARGS, "--names", *names], capsys)
    assert code == 0, err
    assert parse(out)["dly"] == 131
    code, out, err = run_main([str(path), *ARGS], capsys)
    assert code != 0
    assert out == ""


def test_command_line_missing_file(tmp_path, capsys):
    code, out, err = run_main([str(tmp_path / "absent.txt"), *ARGS], capsys)
    assert code != 0
    assert out == ""
    assert "no such waveform file" in err


def test_command_line_truncated_file(tmp_path, capsys, locked_waves):
    path = tmp_path / "loop.txt"
    wv.write_wrdata(path, locked_waves["time"], {name: locked_waves[name] for name in lm.NAMES})
    text = path.read_text()
    cut = text.index("\n", len(text) // 2) + 1
    path.write_text(text[:cut + 30])
    code, out, err = run_main([str(path), *ARGS], capsys)
    assert code != 0
    assert out == ""
    assert "columns, expected 48" in err

    # A cut on a row boundary reads as a shorter run, and the window catches it.
    path.write_text(text[:cut])
    code, out, err = run_main([str(path), *ARGS], capsys)
    assert code != 0
    assert out == ""
    assert "too few" in err


def test_command_line_too_few_edges(tmp_path, capsys, locked_waves):
    path = tmp_path / "loop.txt"
    columns = {name: locked_waves[name] for name in lm.NAMES}
    columns["div"] = np.zeros_like(columns["div"])
    wv.write_wrdata(path, locked_waves["time"], columns)
    code, out, err = run_main([str(path), *ARGS], capsys)
    assert code != 0
    assert out == ""
    assert "div" in err


def test_module_entry(tmp_path):
    result = subprocess.run([sys.executable, "-m", "nemil.loopmeas", str(tmp_path / "absent.txt"),
                             *ARGS], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such waveform file" in result.stderr


# window before the end, and the set lag

def test_window_ending_before_the_record():
    # cycles 16 to 31 hold a moving fine code, the window ends before them
    cycle = np.arange(CYCLES)
    figures = lm.measure_loop(loop_case(fine=np.where(cycle < 16, 70, 40 + cycle)),
                              VDD, TREF, GATE, 2, stop=FIRST + 16 * TREF + 0.3e-9)
    assert figures["locked"] == 1
    assert figures["fine"] == 70
    late = lm.measure_loop(loop_case(fine=np.where(cycle < 16, 70, 40 + cycle)),
                           VDD, TREF, GATE, 2)
    assert (late["locked"], late["fine"]) == (0, 70)
    assert late["fine_span"] == 14


def test_window_ending_after_the_record_fails():
    with pytest.raises(lm.MeasureError, match="after the record"):
        lm.measure_loop(loop_case(), VDD, TREF, GATE, 1, stop=STOP + TREF)


def lagged_dly(lag):
    # The code set in cycle n - 1 is what the gated edge n reads.
    cycle = np.arange(CYCLES)
    return 131 + lag * ((cycle + 1) % GATE == GATED)


@pytest.mark.parametrize("lag, span, locked", [(4, 0, 1), (0, 4, 0), (2, 2, 1), (6, 2, 1)])
def test_lag_is_taken_off_gated_edges(lag, span, locked):
    figures = lm.measure_loop(loop_case(dly=lagged_dly(4)), VDD, TREF, GATE, WINDOW, lag=lag)
    assert figures["dly_span"] == span
    assert figures["locked"] == locked


def test_lag_on_injected_edges_is_not_hidden():
    # lag shown one edge late, on an injected edge, stays in the span
    cycle = np.arange(CYCLES)
    dly = 131 + 4 * (cycle % GATE == GATED)
    figures = lm.measure_loop(loop_case(dly=dly), VDD, TREF, GATE, WINDOW, lag=4)
    assert figures["dly_span"] == 8


def test_negative_lag_is_refused():
    with pytest.raises(ValueError):
        lm.measure_loop(loop_case(), VDD, TREF, GATE, WINDOW, lag=-1)


def test_command_line_window_and_lag(tmp_path, capsys):
    waves = loop_case(dly=lagged_dly(4))
    path = tmp_path / "loop.txt"
    wv.write_wrdata(path, waves["time"], {name: waves[name] for name in lm.NAMES})
    code, out, err = run_main([str(path), *ARGS, "--lag", "4"], capsys)
    assert code == 0, err
    assert parse(out)["dly_span"] == 0
    stop = (FIRST + 17 * TREF) * 1e9
    code, out, err = run_main([str(path), *ARGS[:-1], "1", "--stop-ns", str(stop)], capsys)
    assert code == 0, err
    assert parse(out)["dly_span"] == 4


# first pulse on the free-running ring

def ring_start(offset, pulses=True, periods=12, ring=1.6e-9):
    falls = 1e-9 + ring * np.arange(periods + 3)
    p0 = clock(falls - ring / 2, ring / 2)
    centre = falls[periods] + offset
    signals = {"p0": p0}
    signals["inj"] = clock([centre - 60e-12], 120e-12) if pulses else ramps([], 0.0)
    grid = np.unique(np.concatenate([t for t, _ in signals.values()]))
    return {"time": grid, **{name: np.interp(grid, *signals[name]) for name in signals}}


@pytest.mark.parametrize("offset, degrees", [(0.1 * 1.6e-9, 36.0), (-0.1 * 1.6e-9, -36.0),
                                             (0.45 * 1.6e-9, 162.0), (0.55 * 1.6e-9, -162.0)])
def test_first_pulse_phase(offset, degrees):
    assert lm.first_pulse_phase(ring_start(offset), VDD) == pytest.approx(degrees, abs=0.01)


def test_first_pulse_phase_needs_a_pulse():
    with pytest.raises(lm.MeasureError, match="no inj pulse"):
        lm.first_pulse_phase(ring_start(0.0, pulses=False), VDD)


def test_first_pulse_phase_needs_the_ring_running():
    with pytest.raises(lm.MeasureError, match="p0 periods"):
        lm.first_pulse_phase(ring_start(0.0, periods=5), VDD)


# recovery from a reference phase step

STEP_AT = 20
RING = TREF / 8


def step_case(recovery, latency=LATENCY, div_offset=3e-12, step=50e-12):
    """Waves with a reference that steps `step` later at cycle STEP_AT.

    recovery[k] is the share of the step that the output has followed k cycles
    after the step, for out0 and div alike.
    """
    cycle = np.arange(CYCLES)
    moved = np.where(cycle >= STEP_AT, step, 0.0)
    ref = FIRST + cycle * TREF + moved
    follow = np.zeros(CYCLES)
    for k in range(CYCLES - STEP_AT):
        follow[STEP_AT + k] = step * recovery[min(k, len(recovery) - 1)]
    signals = {
        "ref_in": clock(ref, 0.4 * TREF),
        "ref_clk": clock(ref + CLK_DELAY, 0.4 * TREF),
        "ref_pd": clock(ref + PD_DELAY, 0.35 * TREF),
        "div": clock(FIRST + cycle * TREF + follow + PD_DELAY + div_offset, 0.45 * TREF),
    }
    ring = (FIRST + cycle[:, None] * TREF + follow[:, None] + latency
            + np.arange(8) * RING).ravel()
    signals["out0"] = clock(ring, 0.45 * RING)
    grid = np.unique(np.concatenate([t for t, _ in signals.values()]))
    waves = {"time": grid}
    for name, (t, v) in signals.items():
        waves[name] = np.interp(grid, t, v)
    for bus, width, value in (("fine", 7, 70), ("dly", 8, 131)):
        for bit in range(width):
            waves[f"{bus}{bit}"] = np.full(grid.size, VDD * ((value >> bit) & 1))
    return waves


SHARES = [0.0, 0.5, 0.75, 0.875, 1.0]


def test_step_recovery_follows_the_output():
    step_time = FIRST + STEP_AT * TREF - TREF / 4
    rows = lm.step_recovery(step_case(SHARES), VDD, TREF, step_time, 6, 8)
    assert [row["cycle"] for row in rows] == [1, 2, 3, 4, 5, 6]
    expected = [-50.0, -25.0, -12.5, -6.25, 0.0, 0.0]
    assert [row["out0_ps"] for row in rows] == pytest.approx(expected, abs=1e-3)
    assert [row["div_ps"] for row in rows] == pytest.approx(expected, abs=1e-3)
    assert rows[0]["time_ns"] == pytest.approx((FIRST + STEP_AT * TREF + 50e-12) * 1e9)
    assert (rows[0]["fine"], rows[0]["dly"]) == (70, 131)


def test_step_of_the_other_sign():
    step_time = FIRST + STEP_AT * TREF - TREF / 4
    rows = lm.step_recovery(step_case(SHARES, step=-30e-12), VDD, TREF, step_time, 3, 8)
    assert [row["out0_ps"] for row in rows] == pytest.approx([30.0, 15.0, 7.5], abs=1e-3)


def test_step_recovery_across_the_period_wrap():
    step_time = FIRST + STEP_AT * TREF - TREF / 4
    rows = lm.step_recovery(step_case(SHARES, latency=10e-12), VDD, TREF, step_time, 3, 8)
    assert [row["out0_ps"] for row in rows] == pytest.approx([-50.0, -25.0, -12.5], abs=1e-3)


def test_step_recovery_needs_cycles_after_the_step():
    step_time = FIRST + STEP_AT * TREF - TREF / 4
    with pytest.raises(lm.MeasureError, match="after the step"):
        lm.step_recovery(step_case(SHARES), VDD, TREF, step_time, CYCLES, 8)


def test_step_csv(tmp_path):
    step_time = FIRST + STEP_AT * TREF - TREF / 4
    rows = lm.step_recovery(step_case(SHARES), VDD, TREF, step_time, 2, 8)
    path = tmp_path / "loop_step.csv"
    lm.write_step_csv(path, rows)
    lines = path.read_text().splitlines()
    assert lines[0] == "cycle,time_ns,out0_ps,div_ps,fine,dly"
    assert lines[1].startswith("1,") and lines[1].split(",")[2] == "-50.0000"


# ring and divided edges a reference cycle

def test_count_of_a_locked_run():
    figures = lm.count_check(loop_case(), VDD, FIRST, FIRST + 10.5 * TREF)
    assert figures == {"ring_per_ref_min": 8, "ring_per_ref_max": 8, "div_per_ref_min": 1,
                       "div_per_ref_max": 1, "count_cycles": 10}


@pytest.mark.parametrize("where", [2, 7])
def test_count_sees_a_ninth_ring_edge(where):
    # one extra out0 edge in reference cycle `where`, early or late in the window
    waves = loop_case()
    extra = FIRST + where * TREF + TREF / 16 + LATENCY
    grid = np.union1d(waves["time"], extra + np.array([0.0, 20e-12, 80e-12, 100e-12]))
    waves = {name: np.interp(grid, waves["time"], v) for name, v in waves.items()}
    bump = (grid >= extra + 20e-12) & (grid <= extra + 80e-12)
    waves["out0"] = np.where(bump, VDD, waves["out0"])
    figures = lm.count_check(waves, VDD, FIRST, FIRST + 10.5 * TREF)
    assert (figures["ring_per_ref_min"], figures["ring_per_ref_max"]) == (8, 9)


def test_count_sees_a_missing_divided_edge():
    waves = loop_case()
    t = waves["time"]
    gap = (t > FIRST + 4 * TREF) & (t < FIRST + 5 * TREF)
    waves["div"] = np.where(gap, 0.0, waves["div"])
    figures = lm.count_check(waves, VDD, FIRST, FIRST + 10.5 * TREF)
    assert (figures["div_per_ref_min"], figures["div_per_ref_max"]) == (0, 1)


def test_count_without_two_reference_edges_fails():
    with pytest.raises(lm.MeasureError):
        lm.count_check(loop_case(), VDD, FIRST + 0.1 * TREF, FIRST + 0.9 * TREF)


def test_run_without_out0_gives_no_latency_or_jitter():
    waves = loop_case()
    del waves["out0"]
    figures = measure(waves)
    assert figures["locked"] == 1
    assert np.isnan(figures["latency_ps"]) and np.isnan(figures["dj_pp_ps"])
    assert figures["static_phase_error_ps"] == pytest.approx(3.0, abs=1e-4)
