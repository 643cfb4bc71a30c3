import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts an ngspice on PATH that prints the given log and exits with the given status."""
    def install(log, status=0):
        tools = tmp_path / "tools"
        tools.mkdir()
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{log}END\nexit {status}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return install
