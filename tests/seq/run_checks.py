#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
TESTBENCH = os.path.join(ROOT, "tests/seq/eurus_seq_tb.sv")
RESET_TEST = os.path.join(ROOT, "tests/seq/eurus_seq_reset_tb.sv")
RTL = os.path.join(ROOT, "rtl/eurus_seq.sv")
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SETTLE_COUNTS = (3, 4, 20)


def built_count(text, name):
    """The default of one integer parameter of the RTL."""
    values = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if len(values) != 1:
        raise RuntimeError(f"{len(values)} defaults of {name} in the RTL")
    return int(values[0])


def figure(text, name):
    """The one value printed as 'name = N'."""
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise RuntimeError(f"{len(values)} values of {name} printed")
    return int(values[0])


def simulate(label, sources, out, plusargs=(), options=()):
    """Compile and run one testbench, and return what it printed."""
    image = os.path.join(out, f"{label}.vvp")
    compile_run = subprocess.run(["iverilog", "-g2012", *options, "-o", image, *sources],
                                 capture_output=True, text=True)
    errors = [line for line in compile_run.stderr.splitlines()
              if "sorry: ifnone" not in line and "Timing checks are not supported" not in line]
    if compile_run.returncode:
        raise RuntimeError(f"{label} does not compile:\n" + "\n".join(errors))
    run = subprocess.run(["vvp", "-n", image, *plusargs], capture_output=True, text=True)
    with open(os.path.join(out, f"{label}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode or "$finish called" not in run.stdout:
        raise RuntimeError(f"{label} did not finish (exit {run.returncode})")
    return run.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="gate netlist in place of the RTL")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build/seq/check")),
                        help="folder for the compiled images and logs")
    args = parser.parse_args()

    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), CELL_MODELS)
    design = os.path.abspath(args.netlist) if args.netlist else RTL
    if not os.path.exists(design):
        raise RuntimeError(f"{design} is missing")
    sources = [design, os.path.join(models, "sg13g2_udp.v"), os.path.join(models, "sg13g2_stdcell.v")]
    os.makedirs(args.out, exist_ok=True)
    print(f"run_checks: design {os.path.relpath(design, ROOT)}")

    # Run the testbench against the model at each settling count
    # The gate netlist is checked at the count it was built with, the RTL at the listed counts
    # and its own default.
    with open(RTL) as handle:
        rtl_text = handle.read()
    settle_default = built_count(rtl_text, "SETTLE_CYCLES")
    lead_default = built_count(rtl_text, "LEAD_CYCLES")
    counts = [settle_default] if args.netlist else sorted({*SETTLE_COUNTS, settle_default})
    failures = checks = 0
    for count in counts:
        print(f"run_checks: testbench, SETTLE_CYCLES {count}")
        options = ["-P", f"eurus_seq_tb.SETTLE_CYCLES={count}", "-P", f"eurus_seq_tb.LEAD_CYCLES={lead_default}"]
        if args.netlist:
            options.append("-DGATE_NETLIST")
        text = simulate(f"testbench_settle_{count}", [TESTBENCH, *sources], args.out, options=options)
        failures += figure(text, "failures")
        checks += figure(text, "checks")
        print(f"run_checks: {failures} failures in {checks} checks so far")

    # Run the reset test with FOL high and low
    unknown_outputs = 0
    for level, plusargs in (("high", ()), ("low", ("+fol_low",))):
        print(f"run_checks: reset test, FOL {level}")
        text = simulate(f"reset_fol_{level}", [RESET_TEST, *sources], args.out, plusargs)
        unknown_outputs += figure(text, "unknown_outputs")
        checks += figure(text, "checks")

    # Print the figures
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError) as error:
        print(f"run_checks: {error}", file=sys.stderr)
        sys.exit(1)
