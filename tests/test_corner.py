import re
from pathlib import Path

import numpy as np
import pytest

from nemil import corner as cn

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


# figures and decks

def test_figures_from_echo_lines_only():
    log = ("first               =  8.756550e-09\n"
           "period_ps = 1665.48\n"
           "f_mhz = 600.426\n"
           "note: tap_ps = 3\n"
           "period_ps = 1665.5\n")
    assert cn.parse_figures(log) == {"period_ps": 1665.5, "f_mhz": 600.426}


def test_figures_keep_nan_so_it_can_be_refused():
    figures = cn.parse_figures("threshold_ps = nan\n")
    assert np.isnan(figures["threshold_ps"])


DECK = """* title
.param band=2 coarse=36 fine=62
.param tstop=1u tmax=10p fine_step=3
.csparam tstop={tstop}
vfine fine 0 {fine}
"""


def test_params_are_set_by_whole_name():
    text = cn.fill_params(DECK, {"fine": 40, "tstop": "500n"})
    assert ".param band=2 coarse=36 fine=40\n" in text
    assert ".param tstop=500n tmax=10p fine_step=3\n" in text
    assert ".csparam tstop={tstop}\n" in text
    assert "vfine fine 0 {fine}\n" in text


def test_missing_param_fails():
    with pytest.raises(cn.BenchError, match="'lag' found on 0"):
        cn.fill_params(DECK, {"lag": 4})


def test_param_on_two_lines_fails():
    with pytest.raises(cn.BenchError, match="on 2"):
        cn.fill_params(DECK + ".param fine=3\n", {"fine": 4})


def test_control_block_is_stripped():
    deck = "* title\nr1 a 0 1k\n.control\ntran 1n 2n\n.endc\nc1 a 0 1p\n.end\n"
    assert cn.strip_control(deck) == "r1 a 0 1k\nc1 a 0 1p\n"


# code search

@pytest.mark.parametrize("coarse, fine", [(36, 64), (36, 95), (0, 64), (55, 70)])
def test_code_split_places_fine_in_the_upper_half(coarse, fine):
    assert cn.split_code(cn.code_value(coarse, fine)) == (coarse, fine)


def test_code_split_of_a_low_fine():
    assert cn.split_code(cn.code_value(36, 40)) == (35, 72)


def test_secant_hits_a_line():
    line = [(1000, 500.0), (1800, 700.0), (2000, 750.0)]
    assert cn.secant(line, 600.0) == pytest.approx(1400.0)


def test_secant_takes_the_two_nearest_points():
    # The far point lies off the line through the near ones.
    points = [(1000, 640.0), (1032, 600.5), (1064, 601.5), (2000, 900.0)]
    assert cn.secant(points, 601.0) == pytest.approx(1048.0)
    assert cn.secant(list(reversed(points)), 601.0) == pytest.approx(1048.0)


def test_secant_refuses_equal_points():
    with pytest.raises(cn.BenchError):
        cn.secant([(1, 600.0), (2, 600.0)], 600.0)


@pytest.mark.parametrize("answer", range(8))
def test_band_search_finds_the_slowest_band(answer):
    asked = []

    def reaches(band):
        asked.append(band)
        return band <= answer

    assert cn.slowest_band(reaches) == answer
    assert len(asked) == 3


def test_fine_for_period_interpolates():
    points = [(60, 1668.0), (70, 1666.0)]
    assert cn.fine_for_period(points, 1667.0) == pytest.approx(65.0)
    assert cn.fine_for_period(points, 1665.5) == pytest.approx(72.5)


# lag from the phase response

def test_branch_runs_from_the_largest_advance_to_the_zero():
    phase, shift = cn.stable_branch(PHASES, SHIFTS)
    assert list(phase) == [300, 320, 340, 360, 380, 400]
    assert list(shift) == [60, 40, 20, 8, 2, -0.1]


def test_branch_order_does_not_matter():
    order = np.random.default_rng(1).permutation(len(PHASES))
    phase, shift = cn.stable_branch(np.array(PHASES)[order], np.array(SHIFTS)[order])
    assert list(shift) == [60, 40, 20, 8, 2, -0.1]


@pytest.mark.parametrize("minimum, lag", [(0.12, 8.0), (0.13, 20.0), (0.05, 2.0)])
def test_smallest_lag(minimum, lag):
    assert cn.smallest_lag(PHASES, SHIFTS, PERIOD, minimum) == pytest.approx(lag)


@pytest.mark.parametrize("lag, phase, slope", [(8.0, 0.0, 0.12), (5.0, 10.0, 0.06),
                                               (30.0, -30.0, 0.2)])
def test_lock_point(lag, phase, slope):
    where, steep = cn.lock_point(PHASES, SHIFTS, PERIOD, lag)
    assert where == pytest.approx(phase)
    assert steep == pytest.approx(slope)


def test_lock_point_scales_with_the_period():
    _, slope = cn.lock_point(PHASES, SHIFTS, PERIOD / 2, 30.0)
    assert slope == pytest.approx(0.4)


def test_lag_beyond_the_branch_fails():
    with pytest.raises(cn.BenchError, match="outside the falling side"):
        cn.lock_point(PHASES, SHIFTS, PERIOD, 70.0)


def test_three_stable_zeros_fail():
    shifts = list(SHIFTS)
    shifts[8:11] = [5, -3, 4]
    with pytest.raises(cn.BenchError, match="3 stable zeros, expected 1"):
        cn.stable_branch(PHASES, shifts)


@pytest.mark.parametrize("phases, shifts", [([0, 90, 180], [1, -1, 0]),
                                            (PHASES, SHIFTS[:-1]),
                                            (PHASES, SHIFTS[:-1] + [float("nan")])])
def test_short_or_garbled_response_fails(phases, shifts):
    with pytest.raises(cn.BenchError):
        cn.stable_branch(phases, shifts)


def test_tt_response_from_the_deck():
    table = np.genfromtxt(TT_RESPONSE, delimiter=",", names=True)
    lag = cn.smallest_lag(table["phase_deg"], table["shift_p0_ps"], TT_PERIOD)
    assert lag == pytest.approx(4.40333)
    where, slope = cn.lock_point(table["phase_deg"], table["shift_p0_ps"], TT_PERIOD, 5.0)
    assert 21.8 < where < 33.1
    assert slope == pytest.approx(9.65333 / (11.2727 / 360 * TT_PERIOD), rel=1e-4)


# a window of pulses after p0's fall, as the loop bench takes it (tt, 598.7 MHz)
WINDOW_PHASES = [49.59, 43.11, 36.64, 30.17, 23.70, 17.23, 10.76, 4.29]
WINDOW_SHIFTS = [0.19, 0.79, 2.30, 6.45, 12.72, 19.10, 24.24, 28.58]
WINDOW_PERIOD = 1670.3


def test_window_branch_sorts_by_phase():
    phase, shift = cn.window_branch(WINDOW_PHASES, WINDOW_SHIFTS)
    assert list(phase) == pytest.approx(sorted(WINDOW_PHASES))
    assert shift[0] == 28.58 and shift[-1] == 0.19


def test_window_branch_wraps_late_phases():
    phase, _ = cn.window_branch([350.0, 10.0, 30.0], [30.0, 10.0, 1.0])
    assert list(phase) == pytest.approx([-10.0, 10.0, 30.0])


def test_window_lock_point():
    where, slope = cn.lock_point(WINDOW_PHASES, WINDOW_SHIFTS, WINDOW_PERIOD, 4.28,
                                 branch=cn.window_branch)
    assert 30.17 < where < 36.64
    assert slope == pytest.approx(4.15 / (6.47 / 360 * WINDOW_PERIOD), rel=1e-3)


def test_window_smallest_lag():
    lag = cn.smallest_lag(WINDOW_PHASES, WINDOW_SHIFTS, WINDOW_PERIOD, branch=cn.window_branch)
    assert lag == pytest.approx(2.30)


@pytest.mark.parametrize("phases, shifts", [([10.0, 20.0], [5.0, 1.0]),
                                            ([10.0, 20.0, 30.0], [5.0, 4.0, 3.0]),
                                            ([10.0, 20.0, 30.0], [5.0, float("nan"), 1.0])])
def test_window_that_does_not_fall_fails(phases, shifts):
    with pytest.raises(cn.BenchError):
        cn.window_branch(phases, shifts)


@pytest.mark.parametrize("lag, lsb, codes", [(4.40, 1.066, 4), (3.1, 1.066, 3), (4.40, 0.822, 6),
                                             (0.2, 1.3, 1), (2.0, 1.0, 2)])
def test_lag_codes(lag, lsb, codes):
    assert cn.lag_codes(lag, lsb) == codes


@pytest.mark.parametrize("lag, lsb", [(4.0, 0.0), (-1.0, 1.0)])
def test_lag_codes_refuse_bad_input(lag, lsb):
    with pytest.raises(cn.BenchError):
        cn.lag_codes(lag, lsb)


# delay prediction

TRIM = {0: 542.0, 128: 682.0, 255: 814.0}


@pytest.mark.parametrize("target, code", [(612.0, 64.0), (542.0, 0.0), (748.0, 191.5)])
def test_trim_code(target, code):
    assert cn.trim_code(TRIM, target) == pytest.approx(code)


def test_trim_code_outside_the_range_fails():
    with pytest.raises(cn.BenchError, match="outside the trim"):
        cn.trim_code(TRIM, 900.0)


def test_trim_that_falls_fails():
    with pytest.raises(cn.BenchError, match="does not rise"):
        cn.trim_code({0: 542.0, 128: 530.0, 255: 814.0}, 600.0)


def test_divided_edge():
    edge = cn.divided_edge(130.0, 36.0, 1800.0, 4.0, 700.0)
    assert edge == pytest.approx(65.0 - 180.0 - 4.0 + 700.0)


def test_later_lock_phase_gives_an_earlier_edge():
    early = cn.divided_edge(130.0, 20.0, 1800.0, 4.0, 700.0)
    late = cn.divided_edge(130.0, 40.0, 1800.0, 4.0, 700.0)
    assert early - late == pytest.approx(100.0)


# decks and runs

def hand_corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    return cn.Corner("tt", 1.2, header, netlist, tmp_path / "run")


def test_compose_swaps_models_and_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = ("* title\n.lib cornerMOSlv.lib mos_tt\n.include ../cells/ring.spice\n"
            ".include ../cells/nemil_core.spice\n.include ctrl_cosim.inc\n"
            ".include $PDK_ROOT/std.spice\nr1 a 0 1k\n")
    text = hand_corner(tmp_path).compose(deck, tmp_path / "ctrl_cosim.inc")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}",
                          f".include {tmp_path / 'cells.spice'}"]
    assert f".include {cn.ROOT / 'cells' / 'nemil_core.spice'}" in lines
    assert f".include {tmp_path / 'ctrl_cosim.inc'}" in lines
    assert ".include /kit/std.spice" in lines
    assert not any(".lib" in line or "ring.spice" in line for line in lines)


def test_compose_needs_the_controller_copy(tmp_path):
    with pytest.raises(cn.BenchError, match="controller"):
        hand_corner(tmp_path).compose("* t\n.include ctrl_cosim.inc\n")


def fake_ngspice(tmp_path, monkeypatch, log, status=0):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{log}END\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{__import__('os').environ['PATH']}")


def test_run_returns_figures_and_cpu(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "period_ps = 1666.5\nf_mhz = 600.06\n")
    corner = hand_corner(tmp_path)
    figures, folder = corner.run("codes_01", "* t\n", expect=("period_ps",))
    assert figures == {"period_ps": 1666.5, "f_mhz": 600.06}
    assert (folder / "deck.sp").exists() and (folder / ".spiceinit").exists()
    assert corner.cpu["codes"] >= 0


PIPE_NGSPICE = """#!/bin/sh
echo "settle paused"
while read -r line; do
  echo "$line" >> commands.txt
  case "$line" in
    quit) exit 0 ;;
    echo*) echo "settle paused" ;;
  esac
done
"""


def test_paused_run_resumes_until_told_to_stop(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(PIPE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{__import__('os').environ['PATH']}")
    monkeypatch.setattr(cn.time, "sleep", lambda seconds: None)
    stops = [2e-6, 3e-6, None]
    seen = []

    def pause(folder):
        seen.append(folder)
        return stops[len(seen) - 1]

    deck = "* t\n.control\ntran 1p 1n\nwrdata a.txt v(a)\n+ v(b)\necho \"settle paused\"\n.endc\n"
    corner = hand_corner(tmp_path)
    _, folder = corner.run("settle", deck, pause=pause)
    commands = (folder / "commands.txt").read_text().splitlines()
    assert len(seen) == 3
    assert commands.count("resume") == 2
    assert "stop when time = 2.000000e-06" in commands
    assert "wrdata a.txt v(a) v(b)" in commands
    assert commands[-1] == "quit"


def test_settle_cycles_counts_whole_cycles():
    end = cn.settle_time_ns(112) * 1e-9
    assert cn.settle_cycles({"time": np.array([0.0, end])}) == 112
    assert cn.settle_cycles({"time": np.array([0.0, end + 1e-12])}) == 112
    assert cn.settle_cycles({"time": np.array([0.0, end - 2e-9])}) == 111


@pytest.mark.parametrize("log, status, match", [
    ("period_ps = 1\n", 1, "exited with 1"),
    (" meas tran t1 when v(p0)=0.6 fall=3 failed!\nperiod_ps = 1\n", 0, "measure failed"),
    ("f_mhz = 600\n", 0, "no figure period_ps"),
    ("period_ps = nan\n", 0, "not a number"),
])
def test_run_fails_on_a_bad_simulation(tmp_path, monkeypatch, log, status, match):
    fake_ngspice(tmp_path, monkeypatch, log, status)
    with pytest.raises(cn.BenchError, match=match):
        hand_corner(tmp_path).run("codes_01", "* t\n", expect=("period_ps",))


SEARCH_MISS = re.compile(r"^\s*meas\S* tran t2 when .* td=\S+ failed!", re.M)


def test_run_lets_a_search_miss_what_it_may(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch,
                 " meas tran t2 when v(p0)=0.6 fall=5 td=5e-09 failed!\nperiod_ps = 1\n")
    figures, _ = hand_corner(tmp_path).run("phase", "* t\n", expect=("period_ps",),
                                           may_fail=SEARCH_MISS)
    assert figures == {"period_ps": 1.0}


def test_run_fails_on_a_miss_outside_the_search(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, " meas tran tp when v(p0)=0.6 fall=14 failed!\n"
                 "period_ps = 1\n")
    with pytest.raises(cn.BenchError, match="measure failed"):
        hand_corner(tmp_path).run("phase", "* t\n", expect=("period_ps",), may_fail=SEARCH_MISS)


def test_command_fails_outside_the_tool_without_a_corner(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert cn.main(["--loop"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "--corner and --dir" in captured.err


# plans of earlier runs

PLAN = ("band = 1\ncoarse = 28\nfine_lock = 64.77\nfine_start = 63\nlag_codes = 4\n"
        "dly_predicted = 57\nphase_points = 0\nperiod_fine_ref = 63\nperiod_ref_ps = 1667.5\n"
        "period_slope_ps = -0.25\n")


def test_plan_is_read_with_changes(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text(PLAN)
    plan = cn.read_plan(path, ["fine_start=64", "dly_predicted=40.0"])
    assert (plan["band"], plan["coarse"], plan["fine_start"], plan["dly_predicted"]) == (1, 28, 64, 40)
    assert isinstance(plan["fine_start"], int)
    assert plan["fine_lock"] == pytest.approx(64.77)


def test_plan_change_of_an_unknown_name_fails(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text(PLAN)
    with pytest.raises(cn.BenchError, match="no 'dly'"):
        cn.read_plan(path, ["dly=40"])


def test_plan_without_codes_fails(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("band = 1\n")
    with pytest.raises(cn.BenchError, match="lacks"):
        cn.read_plan(path)


def test_failed_run_still_prints_its_cost(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "nothing\n", 1)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    plan = tmp_path / "plan.txt"
    response = "".join(f"phase_tau_ps_{k} = {-250 + 50 * k}\nphase_shift_ps_{k} = {6 * k}\n"
                       for k in range(6))
    plan.write_text(PLAN.replace("phase_points = 0", "phase_points = 6") + response + "start_period_ps = 1667\nstart_target_deg = 13\n"
                    "src_to_inj_centre_ps = 539\np0_to_div_ps = 690\npulse_width_ps = 116\n")
    assert cn.main(["--loop", "--corner", "tt", "--dir", str(tmp_path / "run"),
                    "--plan", str(plan)]) == 1
    out = capsys.readouterr().out
    assert "cpu_loop_s = " in out and "cpu_s = " in out


def test_plan_without_its_phase_response_fails(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text(PLAN.replace("phase_points = 0", "phase_points = 1") + "phase_tau_ps_0 = -250\n")
    with pytest.raises(cn.BenchError, match="phase_shift_ps_0"):
        cn.read_plan(path)


# settling run of the two-run scheme

FIT_PLAN = {"phase_points": 3, "phase_tau_ps_0": -100.0, "phase_shift_ps_0": 30.0,
            "phase_tau_ps_1": -300.0, "phase_shift_ps_1": 0.0,
            "phase_tau_ps_2": -200.0, "phase_shift_ps_2": 10.0,
            "start_target_deg": 18.0, "start_period_ps": 1600.0, "period_fine_ref": 74,
            "period_ref_ps": 1600.0, "period_slope_ps": -0.25, "p0_to_div_ps": 700.0,
            "pulse_width_ps": 100.0, "src_to_inj_centre_ps": 500.0}


def test_ring_fit_sorts_the_response_and_places_the_start():
    text = cn.ring_fit_text(FIT_PLAN, (40.0, 30.0))
    # 18 degrees late of the fall is a pulse 80 ps after it, tau -80
    assert "START_TAU_PS = -80.000000;" in text
    assert "DRIVER_RISE_PS = 40.000000;" in text and "DRIVER_FALL_PS = 30.000000;" in text
    segments = [line for line in text.splitlines() if line.strip().startswith("if (tau < ")]
    # falls to zero below -300, then -300 to -200, then -200 to -100, then held
    assert segments[0].strip() == "if (tau < -300.000000) return 0.000000 * (tau - -350.000000) / 50.0;"
    assert "return 10.000000 + 20.000000 * (tau - -200.000000) / 100.000000;" in segments[2]
    assert text.rstrip().endswith("return 30.000000;\nendfunction")


@pytest.mark.parametrize("change", [{"phase_points": 2},
                                    {"phase_tau_ps_2": -300.0}])
def test_ring_fit_of_a_short_or_doubled_response_fails(change):
    with pytest.raises(cn.BenchError):
        cn.ring_fit_text({**FIT_PLAN, **change}, (40.0, 30.0))


def test_settle_cosim_adds_the_ring_ports():
    text = cn.settle_cosim_text()
    assert ".subckt settle_cosim " in text and ".ends settle_cosim" in text
    assert "tracking inj divsrc\n+ params:" in text
    assert "%vd(inj vss)]" in text and "tracking_q p0_q div_q]" in text
    assert 'sim_args=["settle_top.vvp"]' in text and "$ROOT" not in text


def test_settle_cosim_of_a_changed_include_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    source = (cn.ROOT / "benches" / "ctrl_cosim.inc").read_text()
    (tmp_path / "benches" / "ctrl_cosim.inc").write_text(source.replace("%vd(preset_lag0 vss)]",
                                                                        "%vd(preset_lag0 vss) ]"))
    monkeypatch.setattr(cn, "ROOT", tmp_path)
    with pytest.raises(cn.BenchError, match="preset_lag0"):
        cn.settle_cosim_text()


# correction of the transistor run started in lock

def correction_waves(codes, early_level, vdd=1.2):
    """ref_clk at every TREF with an inj pulse at each edge, and dly stepping through codes."""
    tref = cn.TREF
    t = np.arange(0, (len(codes) + 1) * tref, 20e-12)
    phase = (t % tref) / tref
    waves = {"time": t, "ref_clk": np.where(phase < 0.5, vdd, 0.0),
             "inj": np.where((phase > 0.02) & (phase < 0.03), vdd, 0.0),
             "early": np.full(t.size, vdd if early_level else 0.0)}
    # the code of cycle k holds from a little before its edge
    index = np.minimum(((t + 0.1 * tref) / tref).astype(int), len(codes) - 1)
    for bit in range(8):
        waves[f"dly{bit}"] = vdd * ((np.array(codes)[index] >> bit) & 1)
    return waves


@pytest.mark.parametrize("codes, early, late, right", [
    ([70] * 5 + [71] * 5, 0, 7, True),     # late samples, code up
    ([70] * 5 + [69] * 5, 0, 7, False),    # late samples, code down
    ([70] * 10, 0, 7, False),              # late samples, no move
    ([70] * 5 + [69] * 5, 7, 0, True),     # early samples, code down
    ([70] * 5 + [71] * 5, 7, 0, False),    # early samples, code up
    ([70] * 10, 3, 4, True),               # both signs
])
def test_correction_sign(codes, early, late, right):
    waves = correction_waves(codes, early > late)
    stop = len(codes) * cn.TREF - cn.TREF / 4
    lock = {"injected_early": early, "injected_late": late}
    assert cn.correction_sign(lock, stop, waves, 1.2, lag=0) is right


@pytest.mark.parametrize("mean, preset", [(76.3, 76), (76.0, 76), (75.99, 75), (0.4, 0)])
def test_transistor_fine_is_the_code_below_the_mean(mean, preset):
    assert cn.transistor_fine({"settle_fine_mean": mean}) == preset
