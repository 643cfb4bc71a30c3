from pathlib import Path

import numpy as np
import pytest

from nemil import deck as cn
from nemil import phase as ph
from nemil import waves as wv

CASES = Path(__file__).parent / "cases"

# One cycle in 16 steps of 22.5 degrees: advance before the fall, flat while p0 is
# low, delay while it rises.
PHASES = np.arange(16) * 22.5
ONE_ZERO = [30, 8, 0.3, -0.2, 0.1, 0, -20, -60, -90, -70, -40, -10, 5, 40, 80, 60]
# as ONE_ZERO with a dip to -3 ps at 247.5 degrees, 45 degrees before the fall
TWO_ZEROS = [30, 8, 0.3, -0.2, 0.1, 0, -20, -60, -90, -70, -40, 2, -3, 6, 12, 20]

# tail of the fall, latest pulse first: slopes 0.02, 0.06, 0.10, 0.14, 0.20 over 15 ps steps
TAU = [-200, -185, -170, -155, -140, -125]
TAIL = [0.0, 0.3, 1.2, 2.7, 4.8, 7.8]


# stable zeros

def test_one_zero_across_the_cycle():
    assert ph.stable_zeros(PHASES, ONE_ZERO) == 1


def test_a_dip_before_the_fall_gives_a_second_zero():
    assert ph.stable_zeros(PHASES, TWO_ZEROS) == 2


def test_ripple_inside_the_deadband_is_no_zero():
    shifts = list(ONE_ZERO)
    shifts[4] = 0.45
    shifts[5] = -0.45
    assert ph.stable_zeros(PHASES, shifts) == 1


def test_zero_across_the_wrap_is_counted_once():
    rolled = np.roll(ONE_ZERO, 7)
    assert ph.stable_zeros(PHASES, rolled) == 1
    assert ph.stable_zeros((PHASES + 200) % 360, ONE_ZERO) == 1


def test_zeros_do_not_depend_on_row_order():
    order = np.random.default_rng(3).permutation(16)
    assert ph.stable_zeros(PHASES[order], np.array(TWO_ZEROS)[order]) == 2


def test_flat_response_has_no_zero():
    assert ph.stable_zeros(PHASES, np.full(16, 0.2)) == 0
    assert ph.stable_zeros(PHASES, np.full(16, 5.0)) == 0


def test_too_few_pulses_fail():
    with pytest.raises(cn.BenchError, match="four pulses"):
        ph.stable_zeros([0, 90, 180], [1, -1, 0])


# lag

def test_lag_interpolates_between_step_middles():
    lag, where, steepest = ph.lag_at_slope(TAU, TAIL)
    # step middles: 1.95 ps at 0.10 and 3.75 ps at 0.14, so 0.12 lies half way
    assert lag == pytest.approx(1.95 + 0.5 * (3.75 - 1.95))
    assert where == pytest.approx(-162.5 + 0.5 * 15)
    assert steepest == pytest.approx(0.2)


def test_lag_does_not_depend_on_row_order():
    order = [3, 0, 5, 1, 4, 2]
    assert ph.lag_at_slope(np.array(TAU)[order], np.array(TAIL)[order]) == \
        pytest.approx(ph.lag_at_slope(TAU, TAIL))


def test_lag_on_an_exact_step():
    lag, _, _ = ph.lag_at_slope(TAU, TAIL, min_slope=0.14)
    assert lag == pytest.approx(3.75)


def test_window_that_never_gets_steep_fails():
    with pytest.raises(cn.BenchError, match="nowhere 0.3 ps per ps steep"):
        ph.lag_at_slope(TAU, TAIL, min_slope=0.3)


def test_window_that_starts_steep_fails():
    with pytest.raises(cn.BenchError, match="starts on the steep side"):
        ph.lag_at_slope(TAU[3:], TAIL[3:])


def test_two_pulses_at_one_time_fail():
    with pytest.raises(cn.BenchError, match="share one time"):
        ph.lag_at_slope([-200, -185, -185, -170], [0, 0.3, 0.4, 1.2])


# pull

def test_pull_is_the_largest_advance_over_eight_periods():
    assert ph.pull_pct([-90, 12.5, 40, 3], 1000) == pytest.approx(0.5)


def test_pull_of_a_ring_that_only_delays_is_zero():
    assert ph.pull_pct([-90, -12.5], 1000) == 0


def test_pull_needs_a_period():
    with pytest.raises(cn.BenchError, match="positive period"):
        ph.pull_pct([10], 0)


# response files

def write_table(path, rows):
    path.write_text("phase_deg,tau_ps,shift_p0_ps,shift_tap_ps,uniform\n"
                    + "".join(",".join(str(value) for value in row) + "\n" for row in rows))


def test_missing_file_fails(tmp_path):
    with pytest.raises(cn.BenchError, match="missing"):
        ph.read_response(tmp_path / "ring_phase.csv")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "ring_phase.csv"
    path.write_text("phase_deg,tau_ps,shift_p0_ps\n1,2,3\n")
    with pytest.raises(cn.BenchError, match="no column shift_tap_ps, uniform"):
        ph.read_response(path)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "ring_phase.csv"
    write_table(path, [[10, -5, 2, 2, 1], [20, "x", 1, 1, 1]])
    with pytest.raises(cn.BenchError, match="line 3 is not a row of numbers"):
        ph.read_response(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "ring_phase.csv"
    write_table(path, [[10, -5, 2, 2, 1], [20, -9, 1, 1]])
    with pytest.raises(cn.BenchError, match="line 3 has 4 fields"):
        ph.read_response(path)


def test_header_alone_fails(tmp_path):
    path = tmp_path / "ring_phase.csv"
    write_table(path, [])
    with pytest.raises(cn.BenchError, match="no pulses"):
        ph.read_response(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "ring_phase.csv"
    write_table(path, [[10, -5, "nan", 2, 1]])
    with pytest.raises(cn.BenchError, match="not a number"):
        ph.read_response(path)


def test_measure_needs_both_sets_of_pulses(tmp_path):
    path = tmp_path / "ring_phase.csv"
    write_table(path, [[p, 0, s, s, 1] for p, s in zip(PHASES, ONE_ZERO)])
    with pytest.raises(cn.BenchError, match="tail of the fall"):
        ph.measure(ph.read_response(path), 600)


# failed measures

def test_only_the_search_may_miss_its_falls():
    log = (" meas tran tlast when v(p0)=6.000000e-01 fall=5.000000e+00 td=5.000000e-09 failed!\n"
           " meas tran lastfall when v(p0)=6.000000e-01 fall=last failed!\n"
           " meas tran freelast when v(p0)=6.000000e-01 fall=9.000000e+00 td=4.000000e-08 failed!\n")
    allowed = [bool(ph.SEARCH_MEASURE.match(line)) for line in cn.FAILED_MEASURE.findall(log)]
    assert allowed == [True, False, False]


# a whole response

def test_slow_response_of_the_phase_bench():
    # ring_phase.csv of the phase bench at slow, band 0, coarse 12, fine 82, 600.05 MHz
    figures = ph.measure(ph.read_response(CASES / "phase_ring_slow.csv"), 600.05)
    assert figures["stable_zeros"] == 1
    assert figures["lag_ps"] == pytest.approx(4.8994, abs=1e-3)
    assert figures["pull_fast_pct"] == pytest.approx(0.26292, abs=1e-4)
    assert figures["advance_max_ps"] == pytest.approx(35.0533)


# pulse train in one transient

def train_waves():
    # made up by tests/cases/phase_train.py: period 1.6 ns, pulses at 90 and 315 degrees
    # and 150 and 60 ps after a fall, leaving leads of 2, 40, 3 and 0.5 ps that creep on
    # by 0.1 ps a cycle over the readings, with the tap 0.05 ps further ahead
    return wv.read_wrdata(CASES / "phase_train.txt", ("p0", "tap", "inj"))


def test_train_reads_known_shifts():
    table = ph.train_response(train_waves(), 1.2, 2e-9, 2, 4)
    assert table["period_ps"] == pytest.approx(1600)
    assert table["phase_deg"] == pytest.approx([90, 315, 33.75, 13.5])
    assert table["tau_ps"] == pytest.approx([-400, 200, -150, -60])
    assert table["shift_p0_ps"] == pytest.approx([2.1, 40.1, 3.1, 0.6], abs=1e-6)
    assert table["shift_tap_ps"] == pytest.approx([2.15, 40.15, 3.15, 0.65], abs=1e-6)
    assert list(table["uniform"]) == [1, 1, 0, 0]


def test_train_reading_earlier_sees_no_creep():
    table = ph.train_response(train_waves(), 1.2, 2e-9, 2, 4, later=5)
    assert table["shift_p0_ps"] == pytest.approx([2, 40, 3, 0.5], abs=1e-6)


def test_train_table_round_trip(tmp_path):
    table = ph.train_response(train_waves(), 1.2, 2e-9, 2, 4)
    ph.write_response(tmp_path / "ring_phase.csv", table)
    back = ph.read_response(tmp_path / "ring_phase.csv")
    assert back["phase_deg"] == pytest.approx([13.5, 33.75, 90, 315])
    assert back["shift_p0_ps"] == pytest.approx([0.6, 3.1, 2.1, 40.1], abs=1e-5)


def test_train_with_a_pulse_missing_fails():
    with pytest.raises(cn.BenchError, match="4 pulse starts and 4 ends, expected 5"):
        ph.train_response(train_waves(), 1.2, 2e-9, 2, 5)


def test_train_needs_free_falls():
    with pytest.raises(cn.BenchError, match="free falls before the first pulse"):
        ph.train_response(train_waves(), 1.2, 12e-9, 2, 4)


def test_train_read_too_late_fails():
    with pytest.raises(cn.BenchError, match="not read before the next pulse"):
        ph.train_response(train_waves(), 1.2, 2e-9, 2, 4, later=9)


def test_train_cut_short_fails():
    waves = train_waves()
    keep = waves["time"] < 75e-9
    with pytest.raises(cn.BenchError, match="not read before the next pulse or the end"):
        ph.train_response({name: wave[keep] for name, wave in waves.items()}, 1.2, 2e-9, 2, 4)


def test_train_on_a_ring_still_settling_fails():
    waves = train_waves()
    time = waves["time"]
    waves["time"] = np.where(time < 6e-9, 1.03 * time, time + 0.03 * 6e-9)
    with pytest.raises(cn.BenchError, match="moves by more than 1 %"):
        ph.train_response(waves, 1.2, 1e-9, 2, 4)


# pulse width

def test_pulse_width_deck_runs_code_128_alone():
    text = ph.pulsegen_text()
    assert "foreach code 128\n" in text
    assert "0 128 255" not in text
    assert "pulse_width_ps" in text

