"""A stand-in ngspice on PATH, for tests of whole runs without the simulator."""

import os
import stat


def fake_ngspice(tmp_path, monkeypatch, body):
    """Put an `ngspice` on PATH that runs body (shell) instead of the simulator."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
