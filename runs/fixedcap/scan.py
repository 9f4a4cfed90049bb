#!/usr/bin/env python3
# Fixed tank capacitance: one finger's C and Q at 2.45 GHz
#
# Run from the project's root: python3 runs/fixedcap/scan.py [--jobs 2] [--work build/hB/scan]
# Writes runs/fixedcap/smallsignal.csv and runs/fixedcap/largesignal.csv.

import argparse
import csv
import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = f"{PDK}/sky130A/libs.tech/combined"
FREQ = 2.45e9
OMEGA = 2 * math.pi * FREQ
AMPLITUDE = 0.55
BIASES = [-0.1, 0.2, 0.5, 0.9, 1.3, 1.9]
COMMON_MODES = [0.49, 0.82, 1.15, 1.33]

# Corners as signoff/pewlc.limits.toml names them
CORNERS = {
    "tt": ("tt", "nom", "nom", 27),
    "ss_cold": ("ss", "high", "high", -40),
    "ff_hot": ("ff", "low", "low", 85),
}

# Candidates: the kit's varactors and today's pfet finger
DEVICES = [("pfet", 4.5, 0.5)] + [
    (kind, width, length)
    for kind in ("hvt", "lvt")
    for length in (0.18, 0.25)
    for width in (1, 1.5, 2, 3)
]


def header(corner):
    process, res, cap, temp = CORNERS[corner]
    rescap = "typical__cap_typical" if res == "nom" else f"{res}__cap_{cap}"
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {LIB}/continuous/parameters_fet_{process}.spice",
        f".include {LIB}/continuous/parameters_res_{res}.spice",
        f".include {LIB}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {LIB}/continuous/models_{name}.spice")
    lines += [
        f".include {LIB}/corners/{process}.spice",
        f".include {LIB}/corners/{process}/specialized_cells.spice",
        f".include {LIB}/rescap/res_{rescap}.spice",
        f".include {LIB}/rescap/res_{rescap}__lin.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines)


def device_line(kind, width, length):
    if kind == "pfet":
        # Drain, source and well on ground, gate on g
        return (f"xd 0 g 0 0 sky130_fd_pr__pfet_01v8 L={length} W={width} nf=1 "
                f"ad={width * 0.29} as={width * 0.29} pd={2 * (width + 0.29)} "
                f"ps={2 * (width + 0.29)} nrd={0.29 / width} nrs={0.29 / width} sa=0 sb=0 sd=0")
    return f"xd g 0 0 sky130_fd_pr__cap_var_{kind} W={width} L={length} VM=1"


def small_signal(corner, device, folder):
    kind, width, length = device
    name = f"ss_{corner}_{kind}_w{width}_l{length}"
    deck = [f"* {name}", header(corner), f"vg g 0 dc 0 ac 1", device_line(*device), ".control",
            "set num_threads=1"]
    for bias in BIASES:
        deck += [f"alter vg dc={bias}", f"ac lin 1 {FREQ} {FREQ}",
                 "let y = -i(vg)",
                 f"let c_ff = imag(y) / {OMEGA} * 1e15",
                 "let q = imag(y) / real(y)",
                 f"echo \"point {bias} $&c_ff $&q\""]
    deck += [".endc", ".end"]
    out = run(folder, name, deck)
    rows = []
    for line in out.splitlines():
        if line.startswith("point "):
            _, bias, c_ff, q = line.split()
            rows.append({"corner": corner, "device": kind, "w": width, "l": length,
                         "vg": float(bias), "c_ff": float(c_ff), "q": float(q)})
    if len(rows) != len(BIASES):
        raise RuntimeError(f"{name}: {len(rows)} points of {len(BIASES)}")
    return rows


def large_signal(corner, device, folder, common_mode):
    kind, width, length = device
    name = f"ls_{corner}_{kind}_w{width}_l{length}_cm{common_mode}"
    period = 1 / FREQ
    step = period / 400
    deck = [f"* {name}", header(corner),
            f"vg g 0 dc {common_mode} sin({common_mode} {AMPLITUDE} {FREQ} 0 0 0)",
            device_line(*device), ".save i(vg)", ".control", "set num_threads=1",
            f"tran {step} {6 * period} 0 {step}",
            f"linearize i(vg)",
            f"wrdata {name}.dat -i(vg)", ".endc", ".end"]
    run(folder, name, deck)
    data = np.loadtxt(os.path.join(folder, f"{name}.dat"))
    time, current = data[:, 0], data[:, 1]

    # Take the fundamental over the last four periods
    keep = time >= 2 * period - step / 2
    time, current = time[keep], current[keep]
    span = time[-1] - time[0]
    phase = OMEGA * time
    in_phase = 2 / span * np.trapezoid(current * np.cos(phase), time)
    quadrature = 2 / span * np.trapezoid(current * np.sin(phase), time)
    c_ff = in_phase / (AMPLITUDE * OMEGA) * 1e15
    g_us = quadrature / AMPLITUDE * 1e6
    return {"corner": corner, "device": kind, "w": width, "l": length, "vcm": common_mode,
            "c_ff": c_ff, "g_us": g_us, "q": in_phase / quadrature}


def run(folder, name, deck):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        raise RuntimeError(f"{name}: ngspice failed\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/hB/scan")
    parser.add_argument("--out", default="runs/fixedcap")
    args = parser.parse_args()
    os.makedirs(args.work, exist_ok=True)
    folder = os.path.abspath(args.work)

    # Run both scans at every corner
    with ThreadPoolExecutor(args.jobs) as pool:
        small = [pool.submit(small_signal, c, d, folder) for c in CORNERS for d in DEVICES]
        large = [pool.submit(large_signal, c, d, folder, v)
                 for c in CORNERS for d in DEVICES for v in COMMON_MODES]
        small_rows = [row for job in small for row in job.result()]
        print(f"small signal: {len(small_rows)} points")
        large_rows = [job.result() for job in large]
        print(f"large signal: {len(large_rows)} points")

    # Write the records
    for file_name, rows in (("smallsignal.csv", small_rows), ("largesignal.csv", large_rows)):
        path = os.path.join(args.out, file_name)
        with open(path, "w", newline="") as handle:
            handle.write("# made by runs/fixedcap/scan.py (schematic: one finger, the kit's models)\n")
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            for row in rows:
                writer.writerow({k: (f"{v:.5g}" if isinstance(v, float) else v)
                                 for k, v in row.items()})
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
