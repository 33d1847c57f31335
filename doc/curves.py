#!/usr/bin/env python3
"""Draw the datasheet's typical curves into doc/. Usage: python3 doc/curves.py [CURVE ...]"""
import datetime
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet  # noqa: E402
import results_table  # noqa: E402
from results_table import fail  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "plots")
RECORD = os.path.join(ROOT, "build", "model", "vout_load.csv")
CORNER = "tt"
# 800 x 500 pixels
SIZE, DPI = (8, 5), 100


def read_wrdata(path, count):
    """ngspice's wrdata file of count vectors: (scale, [values of each vector])."""
    if not os.path.exists(path):
        fail(f"the rerun wrote no {os.path.relpath(path, ROOT)}")
    scale, columns = [], [[] for _ in range(count)]
    with open(path) as f:
        for number, line in enumerate(f, 1):
            try:
                fields = [float(x) for x in line.split()]
            except ValueError:
                fields = []
            if len(fields) != 2 * count or any(fields[2 * k] != fields[0] for k in range(count)):
                fail(f"line {number} of {os.path.relpath(path, ROOT)} is not {count} vectors on one scale")
            scale.append(fields[0])
            for k in range(count):
                columns[k].append(fields[2 * k + 1])
    if len(scale) < 2:
        fail(f"{os.path.relpath(path, ROOT)} holds no curve")
    return scale, columns


def read_vout_load(path):
    """The model's record of VOUT against load: (loads in A, VOUT in V), by rising load."""
    if not os.path.exists(path):
        fail(f"no model record at {os.path.relpath(path, ROOT)}; run make model-records first")
    with open(path) as f:
        lines = [line.strip() for line in f if line.strip()]
    if not lines or lines[0] != "iload_a,vout_v":
        fail(f"{os.path.relpath(path, ROOT)} does not begin with the header iload_a,vout_v")
    points = []
    for line in lines[1:]:
        try:
            load, vout = (float(x) for x in line.split(","))
        except ValueError:
            fail(f"a line of {os.path.relpath(path, ROOT)} is not two numbers: {line}")
        if not load > 0:
            fail(f"a load of {os.path.relpath(path, ROOT)} is not positive: {line}")
        points.append((load, vout))
    if len(points) < 2:
        fail(f"{os.path.relpath(path, ROOT)} holds fewer than two points")
    points.sort()
    return [p[0] for p in points], [p[1] for p in points]


def mismatch_values(run, root=ROOT):
    """The vout_mismatch row's figures in a sign-off run: ({corner: [(seed, VOUT)]}, its spec)."""
    specs, _, corners = results_table.configuration(root)
    spec = next((s for s in specs if s["name"] == "vout_mismatch"), None)
    if spec is None:
        fail("signoff/ldo.toml has no row vout_mismatch")
    found = datasheet.read_values(run, specs, corners).get("vout_mismatch", [])
    seeds = {}
    for corner, _, sample, value in found:
        if sample is None:
            fail("a vout_mismatch figure has no seed")
        seeds.setdefault(corner, []).append((sample, value))
    for corner in spec["corners"]:
        if len(seeds.get(corner, [])) != spec["samples"]:
            fail(f"the run has {len(seeds.get(corner, []))} vout_mismatch seeds at {corner}, "
                 f"not {spec['samples']}")
    return {corner: sorted(seeds[corner]) for corner in spec["corners"]}, spec


def edit(deck, bench, pattern, addition):
    """The deck with addition after the one line that pattern matches."""
    deck, count = re.subn(pattern, lambda m: m.group(0) + addition, deck, count=2, flags=re.M)
    if count != 1:
        fail(f"the {bench} deck has changed; no single place to write its curve")
    return deck


def commit():
    head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "-C", ROOT, "diff", "--quiet", "HEAD", "--",
                              "cells", "benches", "rtl", "layout", "signoff"]).returncode != 0
    return head + (" with uncommitted changes" if changed else "")


def bench_curve(bench, load, printed, edits, count, end=None):
    """Run a bench at tt through signoff sim, then rerun its deck with its vectors written out."""
    out = os.path.join(OUT, bench)
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", "signoff/ldo.toml", bench, "--corner", CORNER, "--samples", "0",
               "--out", os.path.relpath(out, ROOT), "-j", "1"]
    if load is not None:
        command += ["--at", f"iload={load}"]
    # a missed row exits non-zero too: the run is judged by its folder and its figure below
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    runs = os.path.join(out, "spec", bench)
    folders = sorted(os.listdir(runs)) if os.path.isdir(runs) else []
    if len(folders) != 1:
        fail(f"signoff sim left {len(folders)} runs of the {bench} bench at {CORNER}, not one")
    run_dir = os.path.join(runs, folders[0])
    with open(os.path.join(run_dir, "run.log")) as f:
        if not re.search(rf"^{printed} = [-+0-9.eE]+$", f.read(), re.M):
            fail(f"the {bench} bench printed no {printed} at {CORNER}; see {os.path.relpath(run_dir, ROOT)}/run.log")

    with open(os.path.join(run_dir, "run.sp")) as f:
        deck = f.read()
    for pattern, addition in edits:
        deck = edit(deck, bench, pattern, addition)
    with open(os.path.join(run_dir, "curve.sp"), "w") as f:
        f.write(deck)
    shutil.copy(os.path.join(out, "spice", ".spiceinit"), run_dir)
    data = os.path.join(run_dir, "curve.txt")
    if os.path.exists(data):
        os.remove(data)
    done = subprocess.run(["ngspice", "-b", "curve.sp"], cwd=run_dir, stdout=subprocess.DEVNULL,
                          stderr=subprocess.DEVNULL)
    if done.returncode != 0:
        fail(f"the rerun of the {bench} deck failed; see {os.path.relpath(run_dir, ROOT)}")
    scale, columns = read_wrdata(data, count)
    if end is not None and scale[-1] < end - 1e-9:
        fail(f"the rerun of the {bench} deck ended at {scale[-1]:g} s, before {end:g} s")

    cells = results_table.extracted_cells(out, {"figure": f"{bench}.curve"})
    netlist = "schematic, with " + " and ".join(cells) + " from their extracted layouts" if cells else "schematic"
    corner = next(c for c in datasheet.project(ROOT)[0] if c["name"] == CORNER)
    conditions = f"{datasheet.amount('iload', load)}, " if load is not None else ""
    description = (f"`make plot` (doc/curves.py): the {bench} bench through `signoff sim` at {CORNER} "
                   f"({corner['vdd']} V, {corner['temp']} C), {conditions}no mismatch; {netlist}; commit {commit()}, "
                   f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC")
    return scale, columns, description


def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False,
                             gridspec_kw={"height_ratios": [3, 1][:rows]} if rows == 2 else None)
    for ax in axes[:, 0]:
        ax.grid(True, which="both", linewidth=0.3)
    return fig, list(axes[:, 0])


def save(fig, name, title, description):
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    path = os.path.join(ROOT, "doc", name)
    fig.savefig(path, dpi=DPI, metadata={"Description": f"{title}. {description[0].upper()}{description[1:]}"})
    print(f"wrote doc/{name}")


def microseconds(scale):
    return [t * 1e6 for t in scale]


def window(ax, time, values, start, stop):
    """Scale the y axis to what the curve does between start and stop."""
    shown = [v for t, v in zip(time, values) if start <= t <= stop]
    margin = 0.08 * (max(shown) - min(shown)) or 0.01
    ax.set_ylim(min(shown) - margin, max(shown) + margin)


def load_step():
    edits = [(r"^save v\(vout\) v\(pgood\) v\(xdut\.xota\.x3\)$", " @bload[i]"),
             (r"^tran 5n 65u$", "\nwrdata curve.txt v(vout) @bload[i]")]
    scale, (vout, load), description = bench_curve("load_step", None, "dv_mv", edits, 2, end=65e-6)
    fig, (top, bottom) = figure(2)
    time = microseconds(scale)
    top.plot(time, vout, linewidth=0.8)
    window(top, time, vout, 20, 65)
    top.set_ylabel("VOUT (V)")
    bottom.plot(time, [i * 1e3 for i in load], color="tab:red", linewidth=0.8)
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(20, 65)
    save(fig, "load_step.png", "Load steps 0.5 to 5 mA and 50 uA to 5 mA, 1 us edges, 100 pF, tt", description)


def line_step():
    edits = [(r"^save v\(vout\) v\(pgood\)$", " v(vin)"),
             (r"^tran 5n 42u$", "\nwrdata curve.txt v(vout) v(vin)")]
    scale, (vout, vin), description = bench_curve("line_step", 5e-3, "dv_mv", edits, 2, end=42e-6)
    fig, (top, bottom) = figure(2)
    time = microseconds(scale)
    top.plot(time, vout, linewidth=0.8)
    window(top, time, vout, 20, 42)
    top.set_ylabel("VOUT (V)")
    bottom.plot(time, vin, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("VIN (V)")
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(20, 42)
    save(fig, "line_step.png", "VIN step of 300 mV in 1 us and back, 5 mA, tt", description)


def psrr():
    edits = [(r"^let rej_db = -db\(v\(xloop\.vout\)\)$", "\nwrdata curve.txt rej_db")]
    scale, (rejection,), description = bench_curve("psrr", 5e-3, "psrr_10k_db", edits, 1)
    fig, (ax,) = figure(1)
    ax.semilogx(scale, rejection)
    ax.plot([1e4], [35], "v", color="tab:red", label="specification: at least 35 dB at 10 kHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.legend(fontsize=8)
    save(fig, "psrr.png", "Rejection of VIN ripple at VOUT, 5 mA, tt, clock parked", description)


def wakeup():
    edits = [(r'^echo "tend_us = \$&tend_us"$', "\nwrdata curve.txt v(vout) v(en) v(xdut.loop_en) v(pgood)")]
    scale, (vout, enable, loop, pgood), description = bench_curve("wakeup", 5e-3, "t_settle_us", edits, 4)
    fig, (top, bottom) = figure(2)
    time = microseconds(scale)
    top.plot(time, vout, linewidth=0.8)
    for level in (1.2 * 0.98, 1.2 * 1.02):
        top.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("VOUT (V)")
    bottom.plot(time, enable, label="EN", linewidth=0.8)
    bottom.plot(time, loop, label="loop_en", linewidth=0.8)
    bottom.plot(time, pgood, label="PGOOD", linewidth=0.8)
    bottom.set_ylabel("logic (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="center right")
    save(fig, "wakeup.png", "Wake-up from EN at 5 mA, tt (dashed: 2% of 1.200 V)", description)


def vout_mismatch():
    run = os.path.join(ROOT, "build", "signoff", "ldo")
    seeds, spec = mismatch_values(run)
    fig, (ax,) = figure(1)
    for corner, points in seeds.items():
        ax.plot([p[0] for p in points], [p[1] for p in points], "o", markersize=4, label=corner)
    for level in (spec["min"], spec["max"]):
        ax.axhline(level, color="tab:red", linewidth=0.8)
    ax.axhline(1.2, color="grey", linewidth=0.6, linestyle="--")
    ax.set_xlabel("mismatch seed")
    ax.set_ylabel("VOUT (V)")
    ax.legend(fontsize=8)
    cells = results_table.extracted_cells(run, spec)
    netlist = "schematic, with " + " and ".join(cells) + " from their extracted layouts" if cells else "schematic"
    description = (f"`make plot` (doc/curves.py) from the vout_mismatch row's figures in "
                   f"{datasheet.run_line(ROOT, run, None)}; regulation bench, {spec['samples']} seeds at "
                   f"{' and '.join(spec['corners'])}, 5 mA; {netlist}")
    save(fig, "vout_mismatch.png", f"VOUT over {spec['samples']} mismatch seeds, 5 mA, VIN 1.62 V "
         "(red: the specification's 3%)", description)


def vout_load():
    loads, vout = read_vout_load(RECORD)
    fig, (ax,) = figure(1)
    ax.semilogx(loads, vout, "o-", markersize=3)
    ax.set_xlabel("load (A)")
    ax.set_ylabel("VOUT (V)")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(RECORD), datetime.timezone.utc)
    description = (f"`make plot` (doc/curves.py) from the real-number model's record of VOUT against load "
                   f"(`make model-records`, {stamp:%Y-%m-%d %H:%M} UTC); model, not transistors; commit {commit()}")
    save(fig, "vout_load.png", "VOUT against load, real-number model", description)


CURVES = {"load_step": load_step, "line_step": line_step, "psrr": psrr, "wakeup": wakeup,
          "vout_mismatch": vout_mismatch, "vout_load": vout_load}


def main(names):
    unknown = [name for name in names if name not in CURVES]
    if unknown:
        fail(f"no curve named {', '.join(unknown)}; curves are {', '.join(CURVES)}")
    failed = []
    for name in names or CURVES:
        try:
            CURVES[name]()
        except SystemExit as stop:
            print(stop.code, file=sys.stderr)
            failed.append(name)
    if failed:
        fail(f"no curve drawn for {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv[1:])
