import numpy as np
import pytest

from nemil import deck, settle


# settling run of the two-run scheme

FIT_PLAN = {"phase_points": 3, "phase_tau_ps_0": -100.0, "phase_shift_ps_0": 30.0,
            "phase_tau_ps_1": -300.0, "phase_shift_ps_1": 0.0,
            "phase_tau_ps_2": -200.0, "phase_shift_ps_2": 10.0,
            "start_target_deg": 18.0, "start_period_ps": 1600.0, "period_fine_ref": 74,
            "period_ref_ps": 1600.0, "period_slope_ps": -0.25, "p0_to_div_ps": 700.0,
            "pulse_width_ps": 100.0, "src_to_inj_centre_ps": 500.0}


def test_ring_fit_sorts_the_response_and_places_the_start():
    text = settle.ring_fit_text(FIT_PLAN, (40.0, 30.0))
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
    with pytest.raises(deck.BenchError):
        settle.ring_fit_text({**FIT_PLAN, **change}, (40.0, 30.0))


def test_settle_cosim_adds_the_ring_ports():
    text = settle.settle_cosim_text()
    assert ".subckt settle_cosim " in text and ".ends settle_cosim" in text
    assert "tracking inj divsrc\n+ params:" in text
    assert "%vd(inj vss)]" in text and "tracking_q p0_q div_q]" in text
    assert 'sim_args=["settle_top.vvp"]' in text and "$ROOT" not in text


def test_settle_cosim_of_a_changed_include_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    source = (deck.ROOT / "benches" / "ctrl_cosim.inc").read_text()
    (tmp_path / "benches" / "ctrl_cosim.inc").write_text(source.replace("%vd(preset_lag0 vss)]",
                                                                        "%vd(preset_lag0 vss) ]"))
    monkeypatch.setattr(settle, "ROOT", tmp_path)
    with pytest.raises(deck.BenchError, match="preset_lag0"):
        settle.settle_cosim_text()


def test_settle_cycles_counts_whole_cycles():
    end = settle.settle_time_ns(112) * 1e-9
    assert settle.settle_cycles({"time": np.array([0.0, end])}) == 112
    assert settle.settle_cycles({"time": np.array([0.0, end + 1e-12])}) == 112
    assert settle.settle_cycles({"time": np.array([0.0, end - 2e-9])}) == 111


