"""Sequencer RTL checks: count limits, defaults and the deliberate fault"""

import importlib.util
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
RTL = ROOT / "rtl" / "eurus_seq.sv"
FAULT = ROOT / "tests" / "faults" / "ready_one_count_early.patch"

CELL_STUBS = """\
(* blackbox *) module sg13g2_lgcp_1 (output GCLK, input CLK, input GATE); endmodule
(* blackbox *) module sg13g2_mux2_1 (output X, input A0, input A1, input S); endmodule
"""


def load_run_checks():
    """The testbench runner as a module."""
    spec = importlib.util.spec_from_file_location("run_checks", ROOT / "tests" / "seq" / "run_checks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def elaborate(tool, tmp_path, name, value):
    """Elaborate the RTL with one parameter set, and return the exit code and messages."""
    stubs = tmp_path / "cells.sv"
    stubs.write_text(CELL_STUBS)
    if tool == "icarus":
        command = ["iverilog", "-g2012", "-s", "eurus_seq", "-P", f"eurus_seq.{name}={value}",
                   "-o", str(tmp_path / "seq.vvp"), str(RTL), str(stubs)]
    else:
        command = ["yosys", "-p",
                   f"read_slang --top eurus_seq -G {name}={value} {RTL} {stubs}; hierarchy -check"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("tool", ["icarus", "yosys"])
@pytest.mark.parametrize("name, value, accepted", [
    ("SETTLE_CYCLES", 2, False),
    ("SETTLE_CYCLES", 3, True),
    ("SETTLE_CYCLES", 20, True),
    ("LEAD_CYCLES", 0, False),
    ("LEAD_CYCLES", 1, True),
    ("LEAD_CYCLES", 17, False),
])
def test_counts_are_checked_at_elaboration(tool, tmp_path, name, value, accepted):
    code, messages = elaborate(tool, tmp_path, name, value)
    if accepted:
        assert code == 0, messages
    else:
        assert code != 0
        assert f"{name} must be" in messages


def test_built_count_reads_one_default():
    run_checks = load_run_checks()
    text = "module m #(\n  parameter int SETTLE_CYCLES = 16,\n  parameter int LEAD_CYCLES   = 2\n);"
    assert run_checks.built_count(text, "SETTLE_CYCLES") == 16
    assert run_checks.built_count(text, "LEAD_CYCLES") == 2


@pytest.mark.parametrize("text", [
    "module m;",
    "parameter int SETTLE_CYCLES = 16;\nparameter int SETTLE_CYCLES = 20;",
    "parameter int SETTLE_CYCLES = sixteen;",
], ids=["missing", "two defaults", "not a number"])
def test_built_count_fails_without_exactly_one_default(text):
    run_checks = load_run_checks()
    with pytest.raises(RuntimeError):
        run_checks.built_count(text, "SETTLE_CYCLES")


def test_fault_patch_applies_and_fails_the_testbench(tmp_path):
    # Patch a copy of the RTL and the testbench
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shutil.copytree(ROOT / "tests" / "seq", tmp_path / "tests" / "seq")
    patch = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    assert FAULT.read_text().startswith("Deliberate test bug")

    # Run the checks on the copy
    result = subprocess.run([sys.executable, "tests/seq/run_checks.py", "--out", str(tmp_path / "out")],
                            cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(failures) == 1 and int(failures[0]) > 0, result.stdout
