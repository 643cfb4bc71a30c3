import os

import pytest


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
