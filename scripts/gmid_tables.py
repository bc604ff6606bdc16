#!/usr/bin/env python3
"""gm/ID tables for sg13_lv devices"""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

CORNERS = {"tt": ("mos_tt", 27.0), "ss_cold": ("mos_ss", 0.0), "ff_cold": ("mos_ff", 0.0)}
LENGTHS_UM = [0.13, 0.25, 0.5, 1.0, 2.0]
WIDTH_UM = 10.0
VDS = 0.4
COLUMNS = ["vgs", "id_per_um", "gm_id", "gm_gds", "cgg_per_um", "vdsat", "vth"]


def deck(device, library, temp, length_um):
    sign = -1.0 if device == "pmos" else 1.0
    probe = f"@n.xm1.nsg13_lv_{device}"
    quantities = ["gm", "gds", "cgg", "vdss", "vth"]
    saves = " ".join(f"{probe}[{name}]" for name in quantities)
    return f"""gm/ID sweep {device} L={length_um}u
.lib cornerMOSlv.lib {library}
.temp {temp}
vd d 0 {sign * VDS}
vg g 0 0
xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u
.control
set num_threads=1
save i(vd) v(g) {saves}
dc vg 0 {sign * 1.2} {sign * 0.005}
wrdata table.txt v(g) i(vd) {" ".join(f"{probe}[{name}]" for name in quantities)}
.endc
.end
"""


def sweep(device, corner, length_um):
    library, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory() as work:
        work = pathlib.Path(work)
        (work / "sweep.sp").write_text(deck(device, library, temp, length_um))
        (work / ".spiceinit").write_text((KIT_MODELS / ".spiceinit").read_text())
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=env,
                             capture_output=True, text=True, timeout=120)
        if run.returncode != 0 or not (work / "table.txt").exists():
            sys.exit(f"ngspice failed for {device} {corner} L={length_um}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        raw = np.loadtxt(work / "table.txt")

    # keep every other column: wrdata repeats the sweep variable
    values = raw[:, 1::2]
    vgs, current, gm, gds, cgg, vdsat, vth = values.T
    vgs = np.abs(vgs)
    current = np.abs(current)
    keep = current > 1e-12
    table = np.column_stack([
        vgs, current / WIDTH_UM, gm / np.maximum(current, 1e-30), gm / np.maximum(gds, 1e-30),
        cgg / WIDTH_UM, np.abs(vdsat), np.abs(vth),
    ])[keep]
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/gmid"))
    parser.add_argument("--corners", nargs="*", default=["tt", "ss_cold"])
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    for corner in arguments.corners:
        for device in ("nmos", "pmos"):
            for length_um in LENGTHS_UM:
                table = sweep(device, corner, length_um)
                name = out / f"{device}_{corner}_L{length_um:g}.csv"
                np.savetxt(name, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
                print(f"wrote {name.relative_to(ROOT) if name.is_relative_to(ROOT) else name}", flush=True)


if __name__ == "__main__":
    main()
