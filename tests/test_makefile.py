"""The Makefile's checks of CORNER, MODE and PDK_ROOT, made before any rule runs."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def dry_run(target, **variables):
    """make -n TARGET with these variables, in the project's root, outside any make that runs the tests."""
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(variables)
    return subprocess.run(["make", "-n", target], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("variable, value, target", [
    ("CORNER", "ss_hot", "sim"),
    ("CORNER", "tt ff_hot", "sim"),
    ("MODE", "turbo", "fit"),
    ("PDK_ROOT", "/nonexistent/nokit", "all"),
    ("PDK_ROOT", "", "all"),
])
def test_bad_variable_stops_make_at_once(variable, value, target):
    result = dry_run(target, **{variable: value})
    assert result.returncode != 0
    assert f"{variable} is" in result.stderr
    assert result.stdout == ""


def test_clean_needs_no_kit():
    result = dry_run("clean", PDK_ROOT="/nonexistent/nokit")
    assert result.returncode == 0
    assert "rm -rf build" in result.stdout


def test_good_variables_pass():
    if not (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A").is_dir():
        pytest.fail("PDK_ROOT names no sky130A kit, so the passing case cannot run")
    result = dry_run("sim", CORNER="ss_cold", MODE="slow")
    assert result.returncode == 0, result.stderr
    assert "--corner ss_cold --at spd=0" in result.stdout
