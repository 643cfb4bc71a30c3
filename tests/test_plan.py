from pathlib import Path

import numpy as np
import pytest

from conftest import corner_in
from nemil import plan

CASES = Path(__file__).parent / "cases"

# ring_phase.csv of benches/ring_phase.sp at tt, band 2, coarse 36, fine 64
# (598.9 MHz in that deck, so a period of 1669.6 ps)
TT_RESPONSE = CASES / "loop_ring_phase_tt.csv"
TT_PERIOD = 1669.6

# A falling side whose slope drops from 0.2 to 0.021 ps per ps as it nears its
# zero, 20 degrees (100 ps at 1800 ps) a step, then a flat stretch and a dip.
PHASES = [300, 320, 340, 0, 20, 40, 60, 100, 140, 180, 220, 260, 280]
SHIFTS = [60, 40, 20, 8, 2, -0.1, -0.2, -0.1, -50, -100, -60, -20, 10]
PERIOD = 1800.0


# code search

@pytest.mark.parametrize("coarse, fine", [(36, 64), (36, 95), (0, 64), (55, 70)])
def test_code_split_places_fine_in_the_upper_half(coarse, fine):
    assert plan.split_code(plan.code_value(coarse, fine)) == (coarse, fine)


def test_code_split_of_a_low_fine():
    assert plan.split_code(plan.code_value(36, 40)) == (35, 72)


def test_secant_hits_a_line():
    line = [(1000, 500.0), (1800, 700.0), (2000, 750.0)]
    assert plan.secant(line, 600.0) == pytest.approx(1400.0)


def test_secant_takes_the_two_nearest_points():
    # The far point lies off the line through the near ones.
    points = [(1000, 640.0), (1032, 600.5), (1064, 601.5), (2000, 900.0)]
    assert plan.secant(points, 601.0) == pytest.approx(1048.0)
    assert plan.secant(list(reversed(points)), 601.0) == pytest.approx(1048.0)


def test_secant_refuses_equal_points():
    with pytest.raises(plan.BenchError):
        plan.secant([(1, 600.0), (2, 600.0)], 600.0)


@pytest.mark.parametrize("answer", range(8))
def test_band_search_finds_the_slowest_band(answer):
    asked = []

    def reaches(band):
        asked.append(band)
        return band <= answer

    assert plan.slowest_band(reaches) == answer
    assert len(asked) == 3


def test_fine_for_period_interpolates():
    points = [(60, 1668.0), (70, 1666.0)]
    assert plan.fine_for_period(points, 1667.0) == pytest.approx(65.0)
    assert plan.fine_for_period(points, 1665.5) == pytest.approx(72.5)


# lag from the phase response

def test_branch_runs_from_the_largest_advance_to_the_zero():
    phase, shift = plan.stable_branch(PHASES, SHIFTS)
    assert list(phase) == [300, 320, 340, 360, 380, 400]
    assert list(shift) == [60, 40, 20, 8, 2, -0.1]


def test_branch_order_does_not_matter():
    order = np.random.default_rng(1).permutation(len(PHASES))
    phase, shift = plan.stable_branch(np.array(PHASES)[order], np.array(SHIFTS)[order])
    assert list(shift) == [60, 40, 20, 8, 2, -0.1]


@pytest.mark.parametrize("minimum, lag", [(0.12, 8.0), (0.13, 20.0), (0.05, 2.0)])
def test_smallest_lag(minimum, lag):
    assert plan.smallest_lag(PHASES, SHIFTS, PERIOD, minimum) == pytest.approx(lag)


@pytest.mark.parametrize("lag, phase, slope", [(8.0, 0.0, 0.12), (5.0, 10.0, 0.06),
                                               (30.0, -30.0, 0.2)])
def test_lock_point(lag, phase, slope):
    where, steep = plan.lock_point(PHASES, SHIFTS, PERIOD, lag)
    assert where == pytest.approx(phase)
    assert steep == pytest.approx(slope)


def test_lock_point_scales_with_the_period():
    _, slope = plan.lock_point(PHASES, SHIFTS, PERIOD / 2, 30.0)
    assert slope == pytest.approx(0.4)


def test_lag_beyond_the_branch_fails():
    with pytest.raises(plan.BenchError, match="outside the falling side"):
        plan.lock_point(PHASES, SHIFTS, PERIOD, 70.0)


def test_three_stable_zeros_fail():
    shifts = list(SHIFTS)
    shifts[8:11] = [5, -3, 4]
    with pytest.raises(plan.BenchError, match="3 stable zeros, expected 1"):
        plan.stable_branch(PHASES, shifts)


@pytest.mark.parametrize("phases, shifts", [([0, 90, 180], [1, -1, 0]),
                                            (PHASES, SHIFTS[:-1]),
                                            (PHASES, SHIFTS[:-1] + [float("nan")])])
def test_short_or_garbled_response_fails(phases, shifts):
    with pytest.raises(plan.BenchError):
        plan.stable_branch(phases, shifts)


def test_tt_response_from_the_deck():
    table = np.genfromtxt(TT_RESPONSE, delimiter=",", names=True)
    lag = plan.smallest_lag(table["phase_deg"], table["shift_p0_ps"], TT_PERIOD)
    assert lag == pytest.approx(4.40333)
    where, slope = plan.lock_point(table["phase_deg"], table["shift_p0_ps"], TT_PERIOD, 5.0)
    assert 21.8 < where < 33.1
    assert slope == pytest.approx(9.65333 / (11.2727 / 360 * TT_PERIOD), rel=1e-4)


# a window of pulses after p0's fall, as the loop bench takes it (tt, 598.7 MHz)
WINDOW_PHASES = [49.59, 43.11, 36.64, 30.17, 23.70, 17.23, 10.76, 4.29]
WINDOW_SHIFTS = [0.19, 0.79, 2.30, 6.45, 12.72, 19.10, 24.24, 28.58]
WINDOW_PERIOD = 1670.3


def test_window_branch_sorts_by_phase():
    phase, shift = plan.window_branch(WINDOW_PHASES, WINDOW_SHIFTS)
    assert list(phase) == pytest.approx(sorted(WINDOW_PHASES))
    assert shift[0] == 28.58 and shift[-1] == 0.19


def test_window_branch_wraps_late_phases():
    phase, _ = plan.window_branch([350.0, 10.0, 30.0], [30.0, 10.0, 1.0])
    assert list(phase) == pytest.approx([-10.0, 10.0, 30.0])


def test_window_lock_point():
    where, slope = plan.lock_point(WINDOW_PHASES, WINDOW_SHIFTS, WINDOW_PERIOD, 4.28,
                                 branch=plan.window_branch)
    assert 30.17 < where < 36.64
    assert slope == pytest.approx(4.15 / (6.47 / 360 * WINDOW_PERIOD), rel=1e-3)


def test_window_smallest_lag():
    lag = plan.smallest_lag(WINDOW_PHASES, WINDOW_SHIFTS, WINDOW_PERIOD, branch=plan.window_branch)
    assert lag == pytest.approx(2.30)


# tail of the fall, latest pulse first: slopes 0.02, 0.06, 0.10, 0.14, 0.20 over 15 ps steps
TAIL_TAU = [-200, -185, -170, -155, -140, -125]
TAIL_SHIFT = [0.0, 0.3, 1.2, 2.7, 4.8, 7.8]


def test_slope_lag_between_the_middles():
    lag, where = plan.slope_lag(TAIL_TAU, TAIL_SHIFT)
    assert lag == pytest.approx(2.85)
    assert where == pytest.approx(-155.0)


def test_slope_lag_order_does_not_matter():
    assert plan.slope_lag(TAIL_TAU[::-1], TAIL_SHIFT[::-1]) == plan.slope_lag(TAIL_TAU, TAIL_SHIFT)


@pytest.mark.parametrize("minimum", [0.01, 0.3])
def test_slope_lag_of_a_window_steep_at_once_or_nowhere(minimum):
    assert plan.slope_lag(TAIL_TAU, TAIL_SHIFT, minimum) is None


def test_slope_lag_of_two_pulses_at_one_time_fails():
    with pytest.raises(plan.BenchError, match="share one time"):
        plan.slope_lag([-200, -200, -150], [0.0, 0.3, 2.0])


@pytest.mark.parametrize("phases, shifts", [([10.0, 20.0], [5.0, 1.0]),
                                            ([10.0, 20.0, 30.0], [5.0, 4.0, 3.0]),
                                            ([10.0, 20.0, 30.0], [5.0, float("nan"), 1.0])])
def test_window_that_does_not_fall_fails(phases, shifts):
    with pytest.raises(plan.BenchError):
        plan.window_branch(phases, shifts)


@pytest.mark.parametrize("lag, lsb, codes", [(4.40, 1.066, 4), (3.1, 1.066, 3), (4.40, 0.822, 6),
                                             (0.2, 1.3, 1), (2.0, 1.0, 2)])
def test_lag_codes(lag, lsb, codes):
    assert plan.lag_codes(lag, lsb) == codes


@pytest.mark.parametrize("lag, lsb", [(4.0, 0.0), (-1.0, 1.0)])
def test_lag_codes_refuse_bad_input(lag, lsb):
    with pytest.raises(plan.BenchError):
        plan.lag_codes(lag, lsb)


# delay prediction

TRIM = {0: 542.0, 128: 682.0, 255: 814.0}


@pytest.mark.parametrize("target, code", [(612.0, 64.0), (542.0, 0.0), (748.0, 191.5)])
def test_trim_code(target, code):
    assert plan.trim_code(TRIM, target) == pytest.approx(code)


def test_trim_code_outside_the_range_fails():
    with pytest.raises(plan.BenchError, match="outside the trim"):
        plan.trim_code(TRIM, 900.0)


def test_trim_that_falls_fails():
    with pytest.raises(plan.BenchError, match="does not rise"):
        plan.trim_code({0: 542.0, 128: 530.0, 255: 814.0}, 600.0)


def test_divided_edge():
    edge = plan.divided_edge(130.0, 36.0, 1800.0, 4.0, 700.0)
    assert edge == pytest.approx(65.0 - 180.0 - 4.0 + 700.0)


def test_later_lock_phase_gives_an_earlier_edge():
    early = plan.divided_edge(130.0, 20.0, 1800.0, 4.0, 700.0)
    late = plan.divided_edge(130.0, 40.0, 1800.0, 4.0, 700.0)
    assert early - late == pytest.approx(100.0)



# fine points and phase window in one run

RESPONSE_LOG = ("period_ps = 1665.62\nf_mhz = 600.378\nvbp_v = 0.559128\nvbn_v = 0.575612\n"
                "p0_to_div_ps = 617.01\nother_fine = 65\nother_period_ps = 1667.36\n"
                "other_vbp_v = 0.559395\nother_vbn_v = 0.575423\nother_p0_to_div_ps = 617.3\n")
RESPONSE_TABLE = ("phase_deg,tau_ps,shift_p0_ps\n70.3777,-325.617,-0.266667\n"
                  "51.871,-239.993,0.0683333\n38.9148,-180.048,1.55167\n"
                  "25.9542,-120.082,10.8417\n12.9103,-59.7325,26.175\n359.888,0.5175,41.475\n")


def response_corner(tmp_path):
    return corner_in(tmp_path, "fast", 1.26)


def test_response_gives_both_points_and_the_window(tmp_path, fake_ngspice):
    fake_ngspice(RESPONSE_LOG, files={"loop_response.csv": RESPONSE_TABLE})
    corner = response_corner(tmp_path)
    start, other, phase, shift, tau = plan.measure_response(corner, 4, 37, 73, 92.0, 1667.2, -0.21)
    assert start == {"period_ps": 1665.62, "vbp_v": 0.559128, "vbn_v": 0.575612,
                     "p0_to_div_ps": 617.01}
    assert other["fine"] == 65 and other["period_ps"] == 1667.36
    assert list(tau) == pytest.approx([-325.617, -239.993, -180.048, -120.082, -59.7325, 0.5175])
    assert shift[-1] == pytest.approx(41.475) and phase[0] == pytest.approx(70.3777)
    deck = (corner.folder / "response" / "deck.sp").read_text()
    assert ".param band=4 coarse=37 fine=73 trim=16" in deck
    assert "width_ps=92.0" in deck and "target_ps=1667.2000" in deck


def test_response_short_of_a_pulse_fails(tmp_path, fake_ngspice):
    short = RESPONSE_TABLE.rsplit("\n", 2)[0] + "\n"
    fake_ngspice(RESPONSE_LOG, files={"loop_response.csv": short})
    with pytest.raises(plan.BenchError, match="5 pulses, expected 6"):
        plan.measure_response(response_corner(tmp_path), 4, 37, 73, 92.0, 1667.2, -0.21)


def test_response_without_its_second_point_fails(tmp_path, fake_ngspice):
    log = RESPONSE_LOG.replace("other_period_ps = 1667.36\n", "")
    fake_ngspice(log, files={"loop_response.csv": RESPONSE_TABLE})
    with pytest.raises(plan.BenchError, match="no figure other_period_ps"):
        plan.measure_response(response_corner(tmp_path), 4, 37, 73, 92.0, 1667.2, -0.21)


# plans of earlier runs

PLAN = ("band = 1\ncoarse = 28\nfine_lock = 64.77\nfine_start = 63\nlag_codes = 4\n"
        "dly_predicted = 57\nphase_points = 0\nperiod_fine_ref = 63\nperiod_ref_ps = 1667.5\n"
        "period_slope_ps = -0.25\n")


def test_plan_is_read_with_changes(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text(PLAN)
    figures = plan.read_plan(path, ["fine_start=64", "dly_predicted=40.0"])
    assert (figures["band"], figures["coarse"], figures["fine_start"],
            figures["dly_predicted"]) == (1, 28, 64, 40)
    assert isinstance(figures["fine_start"], int)
    assert figures["fine_lock"] == pytest.approx(64.77)


def test_plan_change_of_an_unknown_name_fails(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text(PLAN)
    with pytest.raises(plan.BenchError, match="no 'dly'"):
        plan.read_plan(path, ["dly=40"])


def test_plan_without_codes_fails(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("band = 1\n")
    with pytest.raises(plan.BenchError, match="lacks"):
        plan.read_plan(path)


def test_plan_without_its_phase_response_fails(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text(PLAN.replace("phase_points = 0", "phase_points = 1") + "phase_tau_ps_0 = -250\n")
    with pytest.raises(plan.BenchError, match="phase_shift_ps_0"):
        plan.read_plan(path)


