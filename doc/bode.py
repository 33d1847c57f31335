#!/usr/bin/env python3
"""Draw doc/bode.png: the main loop's gain and phase at 50 uA and 5 mA at the corner with the least margin.

Runs the stability bench through `signoff sim` at every corner (the drawn amplifier and SC network from
their extracted layouts, the other blocks schematic; no mismatch), picks the corner
whose worst margin over the four breaks and four loads is lowest, reruns that corner's decks with the
loop gain at the VFB break (the main loop) written out, and plots it.
Usage: python3 doc/bode.py
"""
import os
import re
import shutil
import subprocess
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "plots")
LOADS = {"5e-05": "50 uA", "0.005": "5 mA"}


def corners():
    with open(os.path.join(ROOT, "signoff", "ldo.limits.toml"), "rb") as f:
        return [corner["name"] for corner in tomllib.load(f)["corner"]]


def worst_margin(run_root, corner):
    margins = []
    for load in ("5e-05", "0.0002", "0.001", "0.005"):
        log = open(os.path.join(run_root, "spec", "stability", f"{corner}_iload_{load}", "run.log")).read()
        found = re.findall(r"^pm_deg = (\S+)$", log, flags=re.M)
        if not found:
            raise SystemExit(f"error: no phase margin at {corner}, {load} A")
        margins.append(float(found[-1]))
    return min(margins)


def loop_gain(run_dir):
    deck = open(os.path.join(run_dir, "run.sp")).read()
    deck, count = re.subn(r"^(let ph_tg = .*)$", r"\1\nwrdata bode.txt db_vfb ph_vfb", deck, count=1, flags=re.M)
    if count != 1:
        raise SystemExit("error: the stability deck has changed; no place to write the loop gain")
    with open(os.path.join(run_dir, "bode.sp"), "w") as f:
        f.write(deck)
    subprocess.run(["ngspice", "-b", "bode.sp"], cwd=run_dir, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    data = np.loadtxt(os.path.join(run_dir, "bode.txt"))
    return data[:, 0], data[:, 1], data[:, 3]


def main():
    shutil.rmtree(OUT, ignore_errors=True)
    margins = {}
    for corner in corners():
        out = os.path.join(OUT, corner)
        subprocess.run(["signoff", "sim", "signoff/ldo.toml", "stability", "--corner", corner,
                        "--samples", "0", "--out", out], cwd=ROOT, stdout=subprocess.DEVNULL)
        margins[corner] = worst_margin(out, corner)
    corner = min(margins, key=margins.get)
    out = os.path.join(OUT, corner)
    fig, (ax_gain, ax_phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for load, label in LOADS.items():
        run_dir = os.path.join(out, "spec", "stability", f"{corner}_iload_{load}")
        shutil.copy(os.path.join(out, "spice", ".spiceinit"), run_dir)
        freq, gain_db, phase = loop_gain(run_dir)
        ax_gain.semilogx(freq, gain_db, label=label)
        ax_phase.semilogx(freq, phase, label=label)
    ax_gain.axhline(0, color="grey", linewidth=0.8)
    ax_gain.set_ylim(-60, 80)
    ax_gain.set_ylabel("loop gain (dB)")
    ax_phase.set_ylabel("phase (deg)")
    ax_phase.set_xlabel("frequency (Hz)")
    ax_gain.legend()
    for ax in (ax_gain, ax_phase):
        ax.grid(True, which="both", linewidth=0.3)
    fig.suptitle(f"Main loop (VFB break) at {corner}, the corner with the least margin "
                 f"({margins[corner]:.1f} deg)\ndrawn core extracted, other blocks schematic; doc/bode.py", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "bode.png"), dpi=80)
    print(f"worst corner {corner}: " + ", ".join(f"{c} {m:.1f}" for c, m in margins.items()))


if __name__ == "__main__":
    main()
