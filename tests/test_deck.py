import os
import re

import numpy as np
import pytest

from conftest import corner_in
from nemil import deck


# figures and decks

def test_figures_from_echo_lines_only():
    log = ("first               =  8.756550e-09\n"
           "period_ps = 1665.48\n"
           "f_mhz = 600.426\n"
           "note: tap_ps = 3\n"
           "period_ps = 1665.5\n")
    assert deck.parse_figures(log) == {"period_ps": 1665.5, "f_mhz": 600.426}


def test_figures_keep_nan_so_it_can_be_refused():
    figures = deck.parse_figures("threshold_ps = nan\n")
    assert np.isnan(figures["threshold_ps"])


DECK = """* title
.param band=2 coarse=36 fine=62
.param tstop=1u tmax=10p fine_step=3
.csparam tstop={tstop}
vfine fine 0 {fine}
"""


def test_params_are_set_by_whole_name():
    text = deck.fill_params(DECK, {"fine": 40, "tstop": "500n"})
    assert ".param band=2 coarse=36 fine=40\n" in text
    assert ".param tstop=500n tmax=10p fine_step=3\n" in text
    assert ".csparam tstop={tstop}\n" in text
    assert "vfine fine 0 {fine}\n" in text


def test_missing_param_fails():
    with pytest.raises(deck.BenchError, match="'lag' found on 0"):
        deck.fill_params(DECK, {"lag": 4})


def test_param_on_two_lines_fails():
    with pytest.raises(deck.BenchError, match="on 2"):
        deck.fill_params(DECK + ".param fine=3\n", {"fine": 4})


def test_control_block_is_stripped():
    text = "* title\nr1 a 0 1k\n.control\ntran 1n 2n\n.endc\nc1 a 0 1p\n.end\n"
    assert deck.strip_control(text) == "r1 a 0 1k\nc1 a 0 1p\n"



# runs

def hand_corner(tmp_path):
    return corner_in(tmp_path)


def test_compose_swaps_models_and_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    source = ("* title\n.lib cornerMOSlv.lib mos_tt\n.include ../cells/ring.spice\n"
              ".include ../cells/nemil_core.spice\n.include ctrl_cosim.inc\n"
              ".include $PDK_ROOT/std.spice\nr1 a 0 1k\n")
    text = hand_corner(tmp_path).compose(source, tmp_path / "ctrl_cosim.inc")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}",
                          f".include {tmp_path / 'cells.spice'}"]
    assert f".include {deck.ROOT / 'cells' / 'nemil_core.spice'}" in lines
    assert f".include {tmp_path / 'ctrl_cosim.inc'}" in lines
    assert ".include /kit/std.spice" in lines
    assert not any(".lib" in line or "ring.spice" in line for line in lines)


def test_compose_needs_the_controller_copy(tmp_path):
    with pytest.raises(deck.BenchError, match="controller"):
        hand_corner(tmp_path).compose("* t\n.include ctrl_cosim.inc\n")


def test_run_returns_figures_and_cpu(tmp_path, fake_ngspice):
    fake_ngspice("period_ps = 1666.5\nf_mhz = 600.06\n")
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
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(deck.time, "sleep", lambda seconds: None)
    stops = [2e-6, 3e-6, None]
    seen = []

    def pause(folder):
        seen.append(folder)
        return stops[len(seen) - 1]

    text = "* t\n.control\ntran 1p 1n\nwrdata a.txt v(a)\n+ v(b)\necho \"settle paused\"\n.endc\n"
    corner = hand_corner(tmp_path)
    _, folder = corner.run("settle", text, pause=pause)
    commands = (folder / "commands.txt").read_text().splitlines()
    assert len(seen) == 3
    assert commands.count("resume") == 2
    assert "stop when time = 2.000000e-06" in commands
    assert "wrdata a.txt v(a) v(b)" in commands
    assert commands[-1] == "quit"



@pytest.mark.parametrize("log, status, match", [
    ("period_ps = 1\n", 1, "exited with 1"),
    (" meas tran t1 when v(p0)=0.6 fall=3 failed!\nperiod_ps = 1\n", 0, "measure failed"),
    ("f_mhz = 600\n", 0, "no figure period_ps"),
    ("period_ps = nan\n", 0, "not a number"),
])
def test_run_fails_on_a_bad_simulation(tmp_path, fake_ngspice, log, status, match):
    fake_ngspice(log, status)
    with pytest.raises(deck.BenchError, match=match):
        hand_corner(tmp_path).run("codes_01", "* t\n", expect=("period_ps",))


SEARCH_MISS = re.compile(r"^\s*meas\S* tran t2 when .* td=\S+ failed!", re.M)


def test_run_lets_a_search_miss_what_it_may(tmp_path, fake_ngspice):
    fake_ngspice(" meas tran t2 when v(p0)=0.6 fall=5 td=5e-09 failed!\nperiod_ps = 1\n")
    figures, _ = hand_corner(tmp_path).run("phase", "* t\n", expect=("period_ps",),
                                           may_fail=SEARCH_MISS)
    assert figures == {"period_ps": 1.0}


def test_run_fails_on_a_miss_outside_the_search(tmp_path, fake_ngspice):
    fake_ngspice(" meas tran tp when v(p0)=0.6 fall=14 failed!\n"
                 "period_ps = 1\n")
    with pytest.raises(deck.BenchError, match="measure failed"):
        hand_corner(tmp_path).run("phase", "* t\n", expect=("period_ps",), may_fail=SEARCH_MISS)




def test_with_circuit_puts_the_circuit_after_the_title():
    text = deck.with_circuit("* title\n.control\nrun\n.endc\n", "r1 a 0 1k\n")
    assert text == "* title\nr1 a 0 1k\n.control\nrun\n.endc\n"
