import math

import numpy as np
import pytest

from nemil import deck as cn
from nemil import kicks as kk

PERIOD = 1.6674e-9
# advance of each kick, s, and where in its cycle it lands
SHIFTS = [2.5e-12, -3.1e-12, 0.4e-12, -0.05e-12]
PLACES = [0.30, 0.55, 0.80, 0.05]


def train(shifts=SHIFTS, places=PLACES, spacing=3, free=6, period=PERIOD, start=40e-9):
    """Falls of a ring kicked once every spacing cycles, with the given advances."""
    edges, kicks = [], []
    offset = start
    cycle = 0
    for _ in range(free):
        edges.append(offset + cycle * period)
        cycle += 1
    for shift, place in zip(shifts, places):
        kicks.append(offset + (cycle - 1 + place) * period)
        offset -= shift
        for _ in range(spacing):
            edges.append(offset + cycle * period)
            cycle += 1
    return np.array(edges), np.array(kicks)


def test_shifts_are_read_back():
    edges, kicks = train()
    period, advance, _, residual = kk.read_shifts(edges, kicks, PERIOD * 1.001, skip=1)
    assert period == pytest.approx(PERIOD, rel=1e-12)
    assert advance == pytest.approx(SHIFTS, abs=1e-18)
    assert residual < 1e-18


def test_earlier_edges_read_as_an_advance():
    edges, kicks = train(shifts=[1e-12], places=[0.5])
    _, advance, _, _ = kk.read_shifts(edges, kicks, PERIOD, skip=1)
    assert advance[0] > 0


def test_a_kick_twice_as_large_reads_twice():
    edges, kicks = train(shifts=[1e-12, 2e-12], places=[0.5, 0.5])
    _, advance, _, _ = kk.read_shifts(edges, kicks, PERIOD, skip=1)
    assert advance[1] / advance[0] == pytest.approx(2.0, rel=1e-9)


def test_edges_close_to_the_kick_are_left_out():
    edges, kicks = train(shifts=[1e-12], places=[0.9], spacing=4)
    # the fall right after the kick is disturbed, as a real kick disturbs it
    near = np.flatnonzero(edges > kicks[0])[0]
    edges[near] -= 5e-12
    _, advance, _, _ = kk.read_shifts(edges, kicks, PERIOD, skip=1)
    assert advance[0] == pytest.approx(1e-12, abs=1e-18)


def test_phase_is_taken_from_the_free_fall_before_the_kick():
    edges, kicks = train()
    period, _, offsets, _ = kk.read_shifts(edges, kicks, PERIOD, skip=1)
    theta = kk.kick_phase(kicks, offsets, period)
    assert theta == pytest.approx(2 * math.pi * np.array(PLACES), abs=1e-9)


def test_swapped_edges_fail():
    edges, kicks = train()
    edges[[8, 9]] = edges[[9, 8]]
    with pytest.raises(cn.BenchError):
        kk.read_shifts(edges, kicks, PERIOD, skip=1)


def test_a_missing_edge_fails():
    edges, kicks = train()
    with pytest.raises(cn.BenchError):
        kk.read_shifts(np.delete(edges, 10), kicks, PERIOD, skip=1)


def test_an_edge_off_the_line_fails():
    edges, kicks = train()
    edges[-2] += 1e-12
    with pytest.raises(cn.BenchError):
        kk.read_shifts(edges, kicks, PERIOD, skip=1)


@pytest.mark.parametrize("edges, kicks", [
    ([], [1e-9]),
    ([1e-9, 2e-9], [1.5e-9]),
    ([1e-9, float("nan"), 3e-9, 4e-9], [3.5e-9]),
    ([1e-9, 2e-9, 3e-9, 4e-9], []),
])
def test_garbled_or_short_input_fails(edges, kicks):
    with pytest.raises(cn.BenchError):
        kk.read_shifts(edges, kicks, 1e-9, skip=1)


def test_no_edge_after_a_kick_fails():
    edges, kicks = train(spacing=1)
    with pytest.raises(cn.BenchError):
        kk.read_shifts(edges, kicks, PERIOD, skip=1.5)


# halving and the tap

def table(theta_deg, charge, advance, tap=None):
    advance = np.array(advance, dtype=float)
    return {"theta_rad": np.radians(theta_deg), "dq_c": np.array(charge, dtype=float),
            "advance_p0_s": advance, "advance_tap_s": advance if tap is None else np.array(tap)}


def test_halving_error_of_a_linear_response_is_zero():
    shifts = table([0, 90, 180, 270, 90.1, 180.1], [2, 2, 2, 2, 1, 1], [1, -3, 4, 0.5, -1.5, 2])
    assert kk.halving_error(shifts, 4) == pytest.approx(0.0, abs=1e-9)


def test_halving_error_in_percent():
    shifts = table([0, 90, 180, 270, 180], [2, 2, 2, 2, 1], [1, -3, 4, 0.5, 2.1])
    assert kk.halving_error(shifts, 4) == pytest.approx(5.0)


def test_a_half_kick_far_from_every_full_kick_fails():
    shifts = table([0, 90, 180, 270, 135], [2, 2, 2, 2, 1], [1, -3, 4, 0.5, 1])
    with pytest.raises(cn.BenchError):
        kk.halving_error(shifts, 4)


def test_tap_error_against_the_largest_shift():
    shifts = table([0, 90], [2, 2], [1e-12, -4e-12], tap=[1.04e-12, -4e-12])
    assert kk.tap_error(shifts) == pytest.approx(1.0)


# kick list

def test_kick_list_gives_centres_and_charges(tmp_path):
    path = tmp_path / "isf_kicks.csv"
    path.write_text("kick,centre_s,charge_c,sigma_s\n0,5e-8,2e-15,1e-11\n1,5.5e-8,1e-15,1e-11\n")
    centres, charges = kk.read_kick_list(path)
    assert centres == pytest.approx([5e-8, 5.5e-8])
    assert charges == pytest.approx([2e-15, 1e-15])


@pytest.mark.parametrize("text", [
    "",
    "kick,centre_s\n0,5e-8\n",
    "kick,centre_s,charge_c,sigma_s\n",
    "kick,centre_s,charge_c,sigma_s\n0,5e-8,x,1e-11\n",
    "kick,centre_s,charge_c,sigma_s\n1,5e-8,2e-15,1e-11\n",
])
def test_a_bad_kick_list_fails(tmp_path, text):
    path = tmp_path / "isf_kicks.csv"
    path.write_text(text)
    with pytest.raises(cn.BenchError):
        kk.read_kick_list(path)


# switch deck

def test_drain_source_repeats_the_cycle_with_rising_times():
    times = np.array([0.0, 0.4e-9, 1.0e-9, 1.6e-9])
    levels = np.array([0.6, 0.0, 1.2, 0.6])
    text = kk.drain_source(times, levels, 3)
    points = [line[2:].split() for line in text.splitlines() if line.startswith("+ ") and len(line) > 3]
    stamps = np.array([float(point[0]) for point in points])
    assert stamps.size == 3 * 3 + 1
    assert np.all(np.diff(stamps) > 0)
    assert stamps[-1] == pytest.approx(3 * 1.6e-9)
    assert [float(point[1]) for point in points[3:6]] == pytest.approx([0.6, 0.0, 1.2])


def test_switch_charge_of_square_pulses():
    period, points, vdd = 1.6e-9, 4, 1.2
    time = np.linspace(0, (points + 2) * period, 60001)
    centres = period * (1 + np.arange(points) * (1 + 1 / points))
    inj = np.zeros_like(time)
    drain = np.zeros_like(time)
    for k, centre in enumerate(centres):
        inside = np.abs(time - centre) < 50e-12
        inj[inside] = vdd
        # the switch draws 1 mA for k + 1 of the pulse's 100 ps, out of the source
        drain[inside & (time - centre + 50e-12 < (k + 1) * 10e-12)] = -1e-3
    theta, charge, widths = kk.switch_charge({"time": time, "inj": inj, "drain": drain}, vdd,
                                             period, points)
    assert charge == pytest.approx([1e-14, 2e-14, 3e-14, 4e-14], rel=2e-3)
    wrapped = (np.degrees(theta) - [0, 90, 180, 270] + 180) % 360 - 180
    assert wrapped == pytest.approx(0, abs=0.1)
    assert widths == pytest.approx(100e-12, rel=2e-3)


def test_too_few_switch_pulses_fail():
    time = np.linspace(0, 10e-9, 1001)
    waves = {"time": time, "inj": np.zeros_like(time), "drain": np.zeros_like(time)}
    with pytest.raises(cn.BenchError):
        kk.switch_charge(waves, 1.2, 1.6e-9, 4)


# edge reading

def test_cubic_crossings_beat_straight_lines_on_coarse_samples():
    period = 1.6e-9
    time = np.arange(0, 5 * period, 23e-12)
    wave = 0.6 + 0.6 * np.sin(2 * math.pi * time / period + 0.3)
    exact = (np.arange(5) + 0.5 - 0.3 / (2 * math.pi)) * period
    exact = exact[(exact > time[1]) & (exact < time[-3])]
    cubic = kk.crossings(time, wave, 0.6, "fall")
    linear = kk.wv.crossings(time, wave, 0.6, "fall")
    assert cubic == pytest.approx(exact, abs=0.01e-12)
    assert np.max(np.abs(linear - exact)) > 10 * np.max(np.abs(cubic - exact))
