#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py  Datasheet curves from a sign-off run folder
# ============================================================================
"""Draws the datasheet's curves from the run folders of signoff.

Usage: plot_datasheet.py --model DIR --phase DIR --lock DIR --out DIR

--model is a folder with one sub-folder per corner of the model bench
(linearity.csv, model_ring.log), --phase the phase bench's folder (one
sub-folder per sample) and --lock the lock bench's folder at one corner.
Needs matplotlib.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

TREF = 1 / 12.61e6
TRING = TREF / 32
CORNERS = [("tt", "tt, 1.80 V, 27 C"), ("ss", "ss, 1.62 V, 0 C"), ("ff", "ff, 1.98 V, 70 C")]
NUMBER = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


class PlotError(Exception):
    pass


def values(text, name):
    return [float(v) for v in re.findall(rf"^(?:\w+\.)?{name}\s*=\s*{NUMBER}\s*$", text, re.MULTILINE)]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Frequency against code
# ----------------------------------------------------------------------------

def frequency_curve(model_dir, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner, label in CORNERS:
        folder = model_dir / corner
        table = folder / "linearity.csv"
        log = folder / "model_ring.log"
        if not table.exists() or not log.exists():
            raise PlotError(f"no model run at {corner} in {model_dir}")
        rows = [line.split(",") for line in table.read_text().splitlines()[1:]]
        codes = [int(r[0]) for r in rows]
        freqs = [float(r[2]) for r in rows]
        line, = axis.plot(codes, freqs, linewidth=1.2, label=f"model, {label}")
        text = log.read_text()
        run_codes = values(text, "code_run")
        run_vdd = values(text, "vdd_run")
        run_temp = values(text, "temp_run")
        run_f = values(text, "f_run_mhz")
        if not run_f or len({len(run_codes), len(run_vdd), len(run_temp), len(run_f)}) != 1:
            raise PlotError(f"unreadable ring runs in {log}")
        nominal = [(c, f) for c, v, t, f in zip(run_codes, run_vdd, run_temp, run_f)
                   if v == min(run_vdd) and t == min(run_temp)]
        axis.plot([c for c, _ in nominal], [f for _, f in nominal], "o", color=line.get_color(),
                  markersize=4)
    axis.axhspan(395, 412, color="0.85", zorder=0, label="395 to 412 MHz")
    axis.axhline(403.52, color="0.4", linewidth=0.8, linestyle="--")
    axis.set_xlabel("code")
    axis.set_ylabel("free-running frequency (MHz)")
    axis.set_xlim(0, 1023)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title("Free-running frequency, model (lines) and extracted core (dots)", fontsize=9)
    save(figure, out / "frequency_code.png")


# ----------------------------------------------------------------------------
# Phase steps under mismatch
# ----------------------------------------------------------------------------

def phase_spread(phase_dir, out):
    samples = {}
    for folder in sorted(phase_dir.glob("ss_temp_*_sample_*")):
        match = re.match(r"ss_temp_(\d+)_sample_(\d+)$", folder.name)
        text = (folder / "run.log").read_text()
        worst = values(text, "worst_step_deg")
        spread = values(text, "dev_ms_deg2")
        if len(worst) != 1 or len(spread) != 1:
            raise PlotError(f"no phase figures in {folder}")
        samples.setdefault(int(match.group(1)), []).append((worst[0], spread[0] ** 0.5))
    if sorted(samples) != [0, 70] or any(len(v) != 20 for v in samples.values()):
        raise PlotError(f"expected 20 samples at 0 and 70 C in {phase_dir}")
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.2))
    for temp, colour in ((0, "tab:blue"), (70, "tab:red")):
        worst = [w for w, _ in samples[temp]]
        rms = [r for _, r in samples[temp]]
        left.hist(rms, bins=10, range=(0, 1.5), alpha=0.6, color=colour, label=f"{temp} C")
        right.hist(worst, bins=12, range=(-1.5, 1.5), alpha=0.6, color=colour, label=f"{temp} C")
    left.axvline(1.5, color="0.3", linestyle="--", linewidth=0.8)
    left.set_xlabel("rms step error of a sample (deg)")
    right.set_xlabel("largest step error of a sample (deg)")
    for axis in (left, right):
        axis.set_ylabel("samples")
        axis.legend(fontsize=7)
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Adjacent-phase steps, lo[7:0], 20 mismatch samples, ss, 1.62 V", fontsize=9)
    save(figure, out / "phase_steps.png")


# ----------------------------------------------------------------------------
# Lock transient
# ----------------------------------------------------------------------------

def lock_transient(lock_dir, out):
    text = (lock_dir / "run.log").read_text()
    blocks = re.split(r"^code (\d+) start (\d): .*$", text, flags=re.MULTILINE)
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    runs = 0
    # each run's edges come just before its summary line
    for index in range(1, len(blocks) - 1, 3):
        code, start = blocks[index], blocks[index + 1]
        edges = values(blocks[index - 1].split("Doing analysis")[-1], "edge")
        if len(edges) < 6:
            raise PlotError(f"too few lock samples for code {code} start {start}")
        phases = [(edge - n * TREF) / TRING * 360 for n, edge in enumerate(edges)]
        unwrapped = [phases[0]]
        for phase in phases[1:]:
            unwrapped.append(phase - 360 * round((phase - unwrapped[-1]) / 360))
        final = sum(unwrapped[-4:]) / 4
        times = [(n - 0.5) * TREF * 1e6 for n in range(len(edges))]
        axis.plot(times, [p - final for p in unwrapped], "o-", markersize=3, linewidth=1,
                  label=f"code {code}, start {start}")
        runs += 1
    if runs == 0:
        raise PlotError(f"no lock runs in {lock_dir}")
    axis.axhspan(-2, 2, color="0.85", zorder=0, label="within 2 deg")
    axis.set_xlabel("time after inj_en (us)")
    axis.set_ylabel("lo0 phase less final (deg)")
    axis.set_ylim(-200, 200)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Lock from 0.3 MHz off, extracted core, tt", fontsize=9)
    save(figure, out / "lock_transient.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model", type=Path, required=True)
    parser.add_argument("--phase", type=Path, required=True)
    parser.add_argument("--lock", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    frequency_curve(args.model, args.out)
    phase_spread(args.phase, args.out)
    lock_transient(args.lock, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
