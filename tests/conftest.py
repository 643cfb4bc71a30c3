import os

import pytest

from nemil import deck


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts an ngspice on PATH that writes the given files into its folder, prints the given
    log and exits with the given status."""
    def install(log, status=0, files=None):
        tools = tmp_path / "tools"
        tools.mkdir()
        script = tools / "ngspice"
        writes = "".join(f"cat > {name} <<'END'\n{text}END\n"
                         for name, text in (files or {}).items())
        script.write_text(f"#!/bin/sh\n{writes}cat <<'END'\n{log}END\nexit {status}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return install


def corner_in(tmp_path, name="tt", vdd=1.2):
    """A corner with an empty header and netlist, run in tmp_path/run."""
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(f"* {name}\n")
    netlist.write_text("* cells\n")
    return deck.Corner(name, vdd, header, netlist, tmp_path / "run")
