#!/usr/bin/env python3
# ============================================================================
# phase_noise.py  Phase-noise estimate from the delay-cell noise runs
# ============================================================================
"""Reads the runs of bench/noise.sp, one folder per corner, and writes the
phase-noise estimate as Markdown."""

import argparse
import datetime
import math
import re
from pathlib import Path

BOLTZMANN = 1.380649e-23
F0 = 403.52e6
TRANSITIONS = 8
OFFSETS = (100e3, 1e6, 10e6)
WHITE_AT = 1e9
MULTIPLY_DB = 20 * math.log10(32)
LOCK_RANGE = 1.88e6
FIGURES = ("vdd_v", "celsius", "code", "vbp_v", "vbn_v", "vtrip_v", "ph1_v", "cell_current_ua", "poly_r_ohm")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def figures(log_text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log_text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SystemExit(f"noise log lacks {', '.join(missing)}")
    return found


def columns(path, count):
    """Rows of (frequency, value, ...) from a wrdata file of count vectors."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise SystemExit(f"{path}: unreadable line {line!r}") from None
        if len(words) != 2 * count or not all(map(math.isfinite, words)):
            raise SystemExit(f"{path}: expected {2 * count} numbers in {line!r}")
        rows.append((words[0], *words[1::2]))
    if len(rows) < 2 or any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise SystemExit(f"{path}: no rising frequency grid")
    return rows


def at(rows, frequency, index=1):
    """Value of one column at a frequency, interpolated on log scales."""
    for lower, upper in zip(rows, rows[1:]):
        if lower[0] <= frequency <= upper[0]:
            if lower[index] <= 0 or upper[index] <= 0:
                return lower[index]
            share = math.log(frequency / lower[0]) / math.log(upper[0] / lower[0])
            return math.exp(math.log(lower[index]) + share * math.log(upper[index] / lower[index]))
    raise SystemExit(f"{frequency:g} Hz is outside the spectrum")


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------
def transition_jitter(current_density, capacitance, delay, step):
    """Timing sigma (s) of one transition: white current of one-sided density
    current_density (A2/Hz) integrated on capacitance over delay, while the
    node ramps by step volts in that time."""
    if min(current_density, capacitance, delay, step) <= 0:
        raise ValueError("every input must be positive")
    return math.sqrt(current_density * delay ** 3 / (2 * capacitance ** 2 * step ** 2))


def phase_noise_dbc(period_variance, offset, f0=F0):
    """L(offset) in dBc/Hz of a free-running oscillator with white period jitter."""
    if period_variance <= 0 or offset <= 0:
        raise ValueError("period variance and offset must be positive")
    return 10 * math.log10(f0 ** 3 * period_variance / offset ** 2)


def corner(folder):
    folder = Path(folder)
    log = folder / "noise.log"
    found = figures(log.read_text(errors="replace"))
    node = columns(folder / "noise_node.txt", 2)
    poly = columns(folder / "noise_poly.txt", 1)
    impedance = columns(folder / "impedance.txt", 2)
    if [row[0] for row in node] != [row[0] for row in impedance]:
        raise SystemExit(f"{folder}: noise and impedance grids differ")

    # current density at the node, S_i = v_n^2 |Y|^2
    density = []
    for (frequency, total, network), (_, real, imaginary) in zip(node, impedance):
        magnitude = real ** 2 + imaginary ** 2
        if magnitude <= 0:
            raise SystemExit(f"{folder}: zero node impedance at {frequency:g} Hz")
        admittance = complex(real, imaginary) ** -1
        density.append((frequency, total ** 2 / magnitude, network ** 2 / magnitude,
                        admittance.imag / (2 * math.pi * frequency), 1 / admittance.real))

    white = at(density, WHITE_AT)
    capacitance = at(density, F0, 3)
    corner_frequency = next((row[0] for row in density if row[1] <= 2 * white), None)
    step = found["vdd_v"] / 2
    delay = 1 / (TRANSITIONS * F0)
    jitter = transition_jitter(white, capacitance, delay, step)
    starve_slew = found["cell_current_ua"] * 1e-6 / capacitance
    starve_jitter = math.sqrt(white * step / (2 * capacitance ** 2 * starve_slew ** 3))
    kelvin = found["celsius"] + 273.15
    poly_ratio = at(poly, 1e4) ** 2 / (4 * BOLTZMANN * kelvin * found["poly_r_ohm"])

    return {
        "figures": found, "log": log, "white": white, "capacitance": capacitance,
        "resistance": density[0][4], "corner_frequency": corner_frequency,
        "density_1khz": at(density, 1e3), "density_1mhz": at(density, 1e6),
        "network_share": at(density, WHITE_AT, 2) / white, "step": step, "delay": delay,
        "jitter": jitter, "starve_slew": starve_slew, "starve_jitter": starve_jitter,
        "poly_ratio": poly_ratio, "period_variance": TRANSITIONS * jitter ** 2,
    }


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def record(results, names, command):
    dates = sorted(datetime.date.fromtimestamp(result["log"].stat().st_mtime).isoformat() for result in results)
    run = f"`{command}`, {dates[-1]}"
    lines = [
        "# Phase noise of the LO, an estimate",
        "",
        f"Generated by tools/phase_noise.py from the runs of bench/noise.sp made by {run}; do not edit by hand.",
        "",
        "## 1 Basis",
        "",
        "ngspice has no periodic noise analysis and its devices are silent in a transient run, so every",
        "figure here is an estimate built from a .noise analysis of one delay cell. The cell is cell 1 of",
        "the ring at the instant ph1 rises through mid-supply. Both inputs are held at the trip point, so",
        "ph1 and ph5 sit at mid-swing. The outputs carry the next cell's inputs, the phase network with",
        "ph0, ph6 and ph7 held high and ph2 to ph4 held low, a phase buffer with its PA slice and tap load,",
        "and 37 fF of wiring each, as in the ring core's extraction. vbp and vbn are the DAC's operating",
        "point at the corner's lock code (tt 460 and ss 694, the trimmed codes of the lock bench in the",
        "CI run of a8a6801), applied through quiet sources.",
        "",
        "The noise current at ph1 is the output noise divided by the node impedance from an AC probe.",
        f"Its white level is read at {WHITE_AT / 1e9:g} GHz, and the node capacitance is Im(Y)/w at 403.52 MHz.",
        "Each transition is a ramp by V_m = vdd/2 over t_d = 1/(8 f0), the stage delay of the locked",
        "ring, during which the white current S_i (one-sided, A2/Hz) is integrated on C. Then",
        "",
        "    sigma_t^2 = S_i t_d^3 / (2 C^2 V_m^2),   sigma_T^2 = 8 sigma_t^2,",
        "    L(df) = f0^3 sigma_T^2 / df^2  (= f0^2 kappa^2 / df^2 with kappa^2 = sigma_T^2 / T0).",
        "",
        "The eight transitions of a period are taken as independent, and the noise as white. Flicker",
        "noise is not included, nor the noise of the bias lines vbp and vbn, which is common to the four",
        "cells, nor any noise of the supply or the reference. The flicker-corner row below shows where",
        "flicker takes over. The ss run uses the kit's ss section, whose passives are typical, not high.",
        "",
        "## 2 Delay cell",
        "",
        "The figures of the delay cell at the switching point are listed below.",
        "",
        "| Figure | " + " | ".join(names) + " |",
        "|---|" + "---:|" * len(names),
    ]
    rows = [
        ("Supply (V), temperature (C)", lambda r: f"{r['figures']['vdd_v']:.2f}, {r['figures']['celsius']:.0f}"),
        ("Code", lambda r: f"{r['figures']['code']:.0f}"),
        ("vbp, vbn (V)", lambda r: f"{r['figures']['vbp_v']:.3f}, {r['figures']['vbn_v']:.3f}"),
        ("Trip point (V)", lambda r: f"{r['figures']['vtrip_v']:.3f}"),
        ("Cell current at the trip point (uA)", lambda r: f"{r['figures']['cell_current_ua']:.1f}"),
        ("Node capacitance (fF)", lambda r: f"{r['capacitance'] * 1e15:.1f}"),
        ("Node resistance at 1 kHz (kohm)", lambda r: f"{r['resistance'] / 1e3:.2f}"),
        ("Noise current at 1 kHz (pA/rtHz)", lambda r: f"{math.sqrt(r['density_1khz']) * 1e12:.0f}"),
        ("Noise current at 1 MHz (pA/rtHz)", lambda r: f"{math.sqrt(r['density_1mhz']) * 1e12:.1f}"),
        ("White noise current S_i^0.5 (pA/rtHz)", lambda r: f"{math.sqrt(r['white']) * 1e12:.2f}"),
        ("Flicker corner, S_i twice white (MHz)", lambda r: "above 10 GHz" if r["corner_frequency"] is None else f"{r['corner_frequency'] / 1e6:.0f}"),
        ("Share of S_i from phase_net at 1 GHz", lambda r: f"{r['network_share'] * 100:.1f} %"),
        ("Lone res_high_po noise over 4kTR", lambda r: f"{r['poly_ratio']:.3f}"),
    ]
    lines += [f"| {label} | " + " | ".join(cell(result) for result in results) + " |" for label, cell in rows]
    lines += [
        "",
        "The poly resistors make noise. The ring's resistors contribute the share above, and one",
        "sky130_fd_pr__res_high_po_1p41 of the network's length, alone between a quiet source and a node",
        "fed by 1 uA, gives an output noise equal to 4kTR of its own measured resistance.",
        "",
        "## 3 Jitter and free-running phase noise",
        "",
        "The jitter and the free-running phase noise at 403.52 MHz are listed below. The last two rows",
        "take the slew from the cell's DC current at the trip point instead (I/C). At that slew a stage",
        "would need C V_m / I, several times the 0.31 ns that the ring's 403.52 MHz allows, so the edges",
        "in the ring are faster and these rows are only a pessimistic bound. The spread between the two",
        "is the main uncertainty of the estimate.",
        "",
        "| Figure | " + " | ".join(names) + " |",
        "|---|" + "---:|" * len(names),
    ]
    rows = [
        ("Slew V_m/t_d (V/ns)", lambda r: f"{r['step'] / r['delay'] / 1e9:.2f}"),
        ("Jitter of one transition (fs)", lambda r: f"{r['jitter'] * 1e15:.0f}"),
        ("Period jitter sigma_T (fs)", lambda r: f"{math.sqrt(r['period_variance']) * 1e15:.0f}"),
    ]
    rows += [(f"L at {offset / 1e6:g} MHz (dBc/Hz)", lambda r, offset=offset: f"{phase_noise_dbc(r['period_variance'], offset):.1f}")
             for offset in OFFSETS]
    rows += [
        ("Slew I/C (V/ns)", lambda r: f"{r['starve_slew'] / 1e9:.2f}"),
        ("L at 1 MHz with slew I/C (dBc/Hz)", lambda r: f"{phase_noise_dbc(TRANSITIONS * r['starve_jitter'] ** 2, 1e6):.1f}"),
    ]
    lines += [f"| {label} | " + " | ".join(cell(result) for result in results) + " |" for label, cell in rows]
    lines += [
        "",
        "## 4 Locked",
        "",
        f"Inside the lock range the output follows the reference multiplied by 32, so its phase noise is",
        f"the reference's plus {MULTIPLY_DB:.1f} dB. Outside it the free-running ring is seen. The lock range used",
        f"is the narrower edge of {LOCK_RANGE / 1e6:.2f} MHz (lock_range bench at ss, CI run of d4e387c, 2026-12-21).",
        "The estimate at each offset is listed below.",
        "",
        "| Offset | Locked estimate | " + " | ".join(f"Free-running ring, {name}" for name in names) + " |",
        "|---|---|" + "---:|" * len(names),
    ]
    for offset in OFFSETS:
        inside = offset < LOCK_RANGE
        locked = f"L_ref + {MULTIPLY_DB:.1f} dB" if inside else "free-running ring"
        lines.append(f"| {offset / 1e6:g} MHz | {locked} | "
                     + " | ".join(f"{phase_noise_dbc(result['period_variance'], offset):.1f} dBc/Hz" for result in results) + " |")
    lines += [
        "",
        "The reference's own phase noise is not part of this project, so the locked figures inside the",
        "lock range are given relative to it.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="NAME=FOLDER of each corner's run")
    parser.add_argument("--command", default="make noise")
    arguments = parser.parse_args(argv)
    names, results = [], []
    for run in arguments.runs:
        name, _, folder = run.partition("=")
        if not folder:
            raise SystemExit(f"expected NAME=FOLDER, got {run!r}")
        names.append(name)
        results.append(corner(folder))
    Path(arguments.output).write_text(record(results, names, arguments.command))


if __name__ == "__main__":
    main()
