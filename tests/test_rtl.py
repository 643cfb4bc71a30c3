"""Icarus testbenches of the controller RTL."""

import os
import re
import shutil
import subprocess

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run_bench(top, tmp_path):
    binary = tmp_path / f"{top}.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(binary),
         *map(str, RTL), str(BENCHES / f"{top}.sv")],
        check=True, capture_output=True, text=True)
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True,
                            text=True, timeout=600, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figure(text, name):
    match = re.search(rf"(?m)^{name} = (\d+)$", text)
    assert match, f"{name} not printed:\n{text}"
    return int(match[1])


def test_sources_found():
    assert {path.stem for path in RTL} >= {"nemil_ctrl", "gate", "track", "align", "seq"}


def test_reset_leaves_no_unknown_output(tmp_path):
    out = run_bench("tb_reset", tmp_path)
    assert figure(out, "reset_unknown_outputs") == 0, out


def test_loops_converge_and_keep_their_books(tmp_path):
    out = run_bench("tb_loops", tmp_path)
    assert figure(out, "failures") == 0, out


def test_yosys_reads_and_synthesises(tmp_path):
    # abc hangs under a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    script = f"read_slang {' '.join(map(str, RTL))} --top nemil_ctrl; synth -top nemil_ctrl; check -assert"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                            timeout=600, cwd=tmp_path, env=env)
    assert result.returncode == 0, result.stdout + result.stderr


def test_behavioural_ring_of_the_settling_run(tmp_path):
    # The fit is a test case of round numbers, copied under the name the model includes.
    shutil.copy(ROOT / "tests" / "cases" / "ring_fit_case.svh", tmp_path / "ring_fit.svh")
    binary = tmp_path / "tb_ring_div8.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-I", str(tmp_path), "-s", "tb_ring_div8",
         "-o", str(binary), str(BENCHES / "tb_ring_div8.sv"),
         str(ROOT / "benches" / "behavioural" / "ring_div8.sv")],
        check=True, capture_output=True, text=True)
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True,
                            timeout=60, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {name: float(value) for name, value in
              re.findall(r"(?m)^([a-z_]+) = ([-0-9.]+)$", result.stdout)}
    # period 1600 - 0.25 * (70 - 74); a pulse at tau -100 advances by 30;
    # the divided edge comes 700 - 40 after the eighth fall from E0
    assert values["period_ps"] == pytest.approx(1601.0, abs=1e-3)
    assert values["next_fall_after_centre_ps"] == pytest.approx(-100 + 1601 - 30, abs=1e-3)
    assert values["restart_div_after_fall_ps"] == pytest.approx(660.0, abs=1e-3)


def test_controller_started_in_tracking(tmp_path):
    binary = tmp_path / "tb_reset.vvp"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "tb_reset", "-Ptb_reset.START_TRACKING=1",
         "-o", str(binary), *map(str, RTL), str(BENCHES / "tb_reset.sv")],
        check=True, capture_output=True, text=True)
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True,
                            timeout=60, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "tracking_at_reset") == 1
