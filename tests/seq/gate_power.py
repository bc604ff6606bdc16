#!/usr/bin/env python3
"""Sequencer gate netlist on the kit's transistors."""

import argparse
import os
import re
import subprocess
import sys

PERIOD_NS = 50.0
EDGE_NS = 1.0
CLOCK_START_US = 0.3
CLOCK_STOP_US = 7.0
CLOCK_RESTART_US = 10.0
STOP_US = 12.0

FIGURES = [
    "en_after_rst_ns", "en_after_pd_ns", "en_stopped_ns", "ready_after_rst_us", "ready_fall_ns",
    "mode_change_ready_us", "ready_after_restart_us", "mode_low_max_v", "mode_high_min_v",
    "idd_pd_clock_ua", "idd_pd_stopped_ua",
]


def clock_pwl(vdd):
    """Clock points at 20 MHz, stopped low between CLOCK_STOP_US and CLOCK_RESTART_US."""
    points = [(0.0, 0.0)]
    for start, stop in ((CLOCK_START_US, CLOCK_STOP_US), (CLOCK_RESTART_US, STOP_US)):
        time = start * 1e3
        while time + PERIOD_NS <= stop * 1e3:
            half = PERIOD_NS / 2
            points += [(time, 0.0), (time + EDGE_NS, vdd), (time + half, vdd), (time + half + EDGE_NS, 0.0)]
            time += PERIOD_NS
    return " ".join(f"{time:.3f}n {level:g}" for time, level in points)


def deck(netlist, pdk, process, vdd, temp):
    """The transient deck as text."""
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice"
    cells = f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f"""eurus_seq gate netlist: enable, ready and power-down current
.lib {models}/models/cornerMOSlv.lib mos_{process}
.include {cells}
.include {netlist}
.temp {temp}
.option method=gear reltol=1e-4

* supply, ramped from zero with reset held low
vdd VDD 0 pwl(0 0 200n {vdd})

* pins through 50 Ohm with 1 ns edges
vclk CLKSRC 0 pwl({clock_pwl(vdd)})
rclk CLKSRC CLK 50
vrst RSTSRC 0 pwl(0 0 1u 0 1.001u {vdd})
rrst RSTSRC RST_N 50
vpd PDSRC 0 pwl(0 0 4u 0 4.001u {vdd} 9.5u {vdd} 9.501u 0)
rpd PDSRC PD 50
vfol FOLSRC 0 pwl(0 0 2.5u 0 2.501u {vdd})
rfol FOLSRC FOL 50

* wiring of the input pins
cclk CLK 0 5f
crst RST_N 0 5f
cpd PD 0 5f
cfol FOL 0 5f

* sequencer and the wiring it drives
xseq CLK RST_N PD FOL EN MODE READY VDD 0 eurus_seq
cen EN 0 50f
cmode MODE 0 20f
cready READY 0 50f

.control
pre_osdi {models}/osdi/psp103.osdi
pre_osdi {models}/osdi/psp103_nqs.osdi
set num_threads=1
save v(CLK) v(RST_N) v(PD) v(EN) v(MODE) v(READY) i(vdd)
* Keep the step at 0.25 ns or less, because the unbuffered netlist stopped with "timestep too
* small" at ff, 85 C with 1 ns.
tran 0.1n {STOP_US}u 0 0.25n

* enable against reset and PD, with the clock running and stopped
meas tran t_rst when v(RST_N)={vdd / 2} rise=1
meas tran t_en_rst when v(EN)={vdd / 2} rise=1 from=0.5u
meas tran t_pd when v(PD)={vdd / 2} rise=1
meas tran t_en_pd when v(EN)={vdd / 2} fall=1 from=3.9u
meas tran t_pd_stopped when v(PD)={vdd / 2} fall=1
meas tran t_en_stopped when v(EN)={vdd / 2} rise=1 from=9u
let en_after_rst_ns = (t_en_rst - t_rst) * 1e9
let en_after_pd_ns = (t_en_pd - t_pd) * 1e9
let en_stopped_ns = (t_en_stopped - t_pd_stopped) * 1e9
echo en_after_rst_ns = $&en_after_rst_ns
echo en_after_pd_ns = $&en_after_pd_ns
echo en_stopped_ns = $&en_stopped_ns

* ready after reset, after the mode change and after the clock restarts
meas tran t_ready when v(READY)={vdd / 2} rise=1 from=0.5u
meas tran t_mode when v(MODE)={vdd / 2} rise=1 from=2u
meas tran t_ready_mode when v(READY)={vdd / 2} rise=1 from=2.7u
meas tran t_ready_fall when v(READY)={vdd / 2} fall=1 from=3.9u
meas tran t_ready_restart when v(READY)={vdd / 2} rise=1 from=10u
let ready_after_rst_us = (t_ready - t_rst) * 1e6
let mode_change_ready_us = (t_ready_mode - t_mode) * 1e6
let ready_fall_ns = (t_ready_fall - t_pd) * 1e9
let ready_after_restart_us = (t_ready_restart - {CLOCK_RESTART_US}u) * 1e6
echo ready_after_rst_us = $&ready_after_rst_us
echo mode_change_ready_us = $&mode_change_ready_us
echo ready_fall_ns = $&ready_fall_ns
echo ready_after_restart_us = $&ready_after_restart_us

* MODE through both hand-overs with FOL steady, low before the change and high after it
meas tran mode_low_max_v max v(MODE) from=0.5u to=2.5u
meas tran mode_high_min_v min v(MODE) from=2.8u to={STOP_US}u
echo mode_low_max_v = $&mode_low_max_v
echo mode_high_min_v = $&mode_high_min_v

* power-down supply current, clock at 20 MHz and stopped
meas tran idd_clock avg i(vdd) from=5u to=7u
meas tran idd_stopped avg i(vdd) from=8u to=9.5u
let idd_pd_clock_ua = -idd_clock * 1e6
let idd_pd_stopped_ua = -idd_stopped * 1e6
echo idd_pd_clock_ua = $&idd_pd_clock_ua
echo idd_pd_stopped_ua = $&idd_pd_stopped_ua
write gate_power.raw v(CLK) v(RST_N) v(PD) v(EN) v(MODE) v(READY) i(vdd)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/seq/spice", help="folder for the deck and its results")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--netlist", help="gate netlist for ngspice, the flow's by default")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()

    root = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    netlist = os.path.abspath(args.netlist or os.path.join(root, "build/seq/eurus_seq.spice"))
    if not os.path.exists(netlist):
        print(f"gate_power: {netlist} is missing; run flow/run.sh first", file=sys.stderr)
        return 1

    # Write the deck
    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, "gate_power.sp")
    with open(path, "w") as handle:
        handle.write(deck(netlist, pdk, args.process, args.vdd, args.temp))
    print(f"gate_power: {args.process}, {args.vdd} V, {args.temp} C, {os.path.relpath(netlist, root)}, deck {path}")

    # Run ngspice
    run = subprocess.run(["ngspice", "-b", "gate_power.sp"], cwd=args.out, capture_output=True, text=True)
    with open(os.path.join(args.out, "gate_power.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    missing = [name for name in FIGURES if name not in figures]
    if run.returncode or missing:
        print(f"gate_power: ngspice exit {run.returncode}, missing {missing}", file=sys.stderr)
        return 1

    # Print the figures
    for name in FIGURES:
        print(f"{name} = {float(figures[name]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
