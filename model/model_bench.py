#!/usr/bin/env python3
# ============================================================================
# model_bench.py  Fits the LO model to one corner and runs it
# ============================================================================
"""Fits the real-number model to transistor runs at one corner and runs it.

Usage: model_bench.py [--dac-only] [--out DIR]

Run by signoff as a command bench, from the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP and SIGNOFF_DIR set. Prints
figure lines "name = number" and exits non-zero when a run fails.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["lo_ctrl_counter.sv", "lo_ctrl_window.sv", "lo_ctrl_sar.sv",
       "lo_ctrl_sequencer.sv", "lo_ctrl_decoder.sv", "lo_ctrl.sv"]

FIT_CODES = [16, 400, 656, 1008]
CHECK_CODES = [0, 512, 1023]
SHIFT_V = 0.02
SHIFT_C = 10.0

# Narrower edge of the lock range, from the lock range bench at ss (CI run
# of d4e387c). The model bench does not rerun it at each corner.
LOCK_MHZ = 1.88


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def prepare_deck(name, out, header, netlist, temp):
    """Writes bench/NAME into OUT with signoff's header and cells in place.

    A deck that sets its own temperature through tsim gets a copy of the
    header without its .temp line, which would override it.
    """
    text = (ROOT / "bench" / name).read_text()
    own_temp = re.search(r"^\.param tsim\b", text, re.MULTILINE) is not None
    if own_temp:
        kept = [l for l in Path(header).read_text().splitlines() if not l.lower().startswith(".temp")]
        header = out / "header_own_temp.spice"
        header.write_text("\n".join(kept) + "\n")
    lines = []
    for line in text.splitlines():
        if line == ".include header.spice":
            line = f".include {header}"
        elif line == ".include cells.spice":
            line = f".include {netlist}"
        elif line.startswith(".param tsim"):
            line = f".param tsim = {temp}"
        elif line.startswith(".include $"):
            line = os.path.expandvars(line)
        elif line.startswith(".include ../"):
            line = f".include {ROOT / line.split()[1][3:]}"
        elif line.startswith(".include "):
            line = f".include {ROOT / 'bench' / line.split()[1]}"
        lines.append(line)
    deck = out / name
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {status}), see {log}")
    if re.search(r"^\s*error", text, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice reported an error in {log}")
    return text


def printed(text, names):
    """Groups the values of NAMES, printed in that order, into records."""
    pattern = re.compile(r"^(?:\w+\.)?(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
    records, current = [], {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), float(match.group(2))
        if name == names[0] and current:
            records.append(current)
            current = {}
        current[name] = value
    if current:
        records.append(current)
    for record in records:
        if len(record) != len(names):
            raise BenchError(f"incomplete record {record}")
    return records


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def fit_dac(currents):
    """Fixed part and bit weights (uA) from the currents at the fit codes."""
    i = currents
    weights = {"i0_ua": i[1] + i[2] - i[3]}
    i0 = weights["i0_ua"]
    weights["wb0_ua"] = i[3] - i[2]
    weights["wb1_ua"] = i[3] - i[1]
    for bit in range(2, 6):
        weights[f"wb{bit}_ua"] = i[1 << bit] - i0
    below = i[1]
    for level in range(1, 16):
        above = i[64 * level + 1]
        weights[f"wt{level - 1}_ua"] = above - below
        below = above
    return weights


def dac_current(weights, code):
    total = weights["i0_ua"]
    for level in range(code // 64):
        total += weights[f"wt{level}_ua"]
    for bit in range(6):
        if (code >> bit) & 1:
            total += weights[f"wb{bit}_ua"]
    return total


def fit_quadratic(xs, ys):
    """Least-squares y = a + b x + c x^2."""
    sums = [sum(x ** k for x in xs) for k in range(5)]
    rhs = [sum(y * x ** k for x, y in zip(xs, ys)) for k in range(3)]
    matrix = [[sums[r + c] for c in range(3)] + [rhs[r]] for r in range(3)]
    for col in range(3):
        pivot = max(range(col, 3), key=lambda r: abs(matrix[r][col]))
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        if abs(matrix[col][col]) < 1e-30:
            raise BenchError("ring fit is singular")
        for row in range(3):
            if row != col:
                factor = matrix[row][col] / matrix[col][col]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[col])]
    return [matrix[r][3] / matrix[r][r] for r in range(3)]


def fit_ring(weights, runs, vdd, temp):
    """Ring gain, supply and temperature sensitivity from the ring runs."""
    nominal = [r for r in runs if abs(r["vdd_run"] - vdd) < 1e-6 and abs(r["temp_run"] - temp) < 1e-6]
    by_code = {int(round(r["code_run"])): r["f_run_mhz"] for r in nominal}
    missing = [c for c in FIT_CODES + CHECK_CODES if c not in by_code]
    if missing:
        raise BenchError(f"no nominal ring run at codes {missing}")
    currents = [dac_current(weights, c) for c in FIT_CODES]
    g0, g1, g2 = fit_quadratic(currents, [by_code[c] for c in FIT_CODES])

    shifted = [r for r in runs if r["vdd_run"] > vdd + SHIFT_V / 2]
    warmer = [r for r in runs if r["temp_run"] > temp + SHIFT_C / 2]
    if len(shifted) != 1 or len(warmer) != 1:
        raise BenchError("expected one supply-shifted and one warmer ring run")
    base = by_code[int(round(shifted[0]["code_run"]))]
    sv = (shifted[0]["f_run_mhz"] - base) / (1e3 * (shifted[0]["vdd_run"] - vdd))
    base = by_code[int(round(warmer[0]["code_run"]))]
    st = (warmer[0]["f_run_mhz"] - base) / (warmer[0]["temp_run"] - temp)
    fit = {"g0_mhz": g0, "g1_mhz_per_ua": g1, "g2_mhz_per_ua2": g2,
           "sv_mhz_per_mv": sv, "st_mhz_per_c": st}
    return fit, by_code


def write_fit(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def run_model(out, fit_file, linearity_only):
    binary = out / "model_tb.vvp"
    sources = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "ilro8_model.sv"]
    sources += [ROOT / "rtl" / name for name in RTL]
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(binary)]
                                 + [str(s) for s in sources], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed:\n" + compile_run.stderr)
    command = ["vvp", "-n", str(binary), f"+fit={fit_file}", f"+linearity={out / 'linearity.csv'}"]
    if linearity_only:
        command.append("+linearity_only")
    model_run = subprocess.run(command, capture_output=True, text=True, cwd=out)
    (out / "model_tb.log").write_text(model_run.stdout + model_run.stderr)
    if model_run.returncode != 0 or "FATAL" in model_run.stdout + model_run.stderr:
        raise BenchError("model run failed:\n" + model_run.stdout + model_run.stderr)
    values = {}
    for line in model_run.stdout.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def need(values, names):
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError(f"the model run printed no {', '.join(missing)}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dac-only", action="store_true",
                        help="fit the DAC alone and print the model's code steps in LSB")
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args()

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    out = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    out.mkdir(parents=True, exist_ok=True)

    # DAC
    deck = prepare_deck("model_dac.sp", out, header, netlist, temp)
    dac_runs = printed(run_ngspice(deck), ["code_run", "iout_run_ua"])
    currents = {int(round(r["code_run"])): r["iout_run_ua"] for r in dac_runs}
    weights = fit_dac(currents)
    fit = dict(weights)
    fit["lock_mhz"] = LOCK_MHZ

    if args.dac_only:
        write_fit(out / "model.fit", fit)
        values = run_model(out, out / "model.fit", linearity_only=True)
        need(values, ["model_step_min_lsb", "model_step_max_lsb"])
        print(f"step_min_lsb = {values['model_step_min_lsb']:.6f}")
        print(f"step_max_lsb = {values['model_step_max_lsb']:.6f}")
        return 0

    # ring
    deck = prepare_deck("model_ring.sp", out, header, netlist, temp)
    text = run_ngspice(deck)
    runs = printed(text, ["code_run", "vdd_run", "temp_run", "f_run_mhz"])
    offsets = [r["offset_run_deg"] for r in printed(text, ["offset_run_deg"])]
    if len(offsets) != 8:
        raise BenchError(f"expected eight phase steps, read {len(offsets)}")
    vdd = min(r["vdd_run"] for r in runs)
    ring, transistor = fit_ring(weights, runs, vdd, temp)
    fit.update(ring)
    fit.update({"vdda_fit": vdd, "temp_fit": temp})
    fit.update({f"offset{k}_deg": value for k, value in enumerate(offsets)})
    write_fit(out / "model.fit", fit)

    # model against transistors, calibration, drift
    values = run_model(out, out / "model.fit", linearity_only=False)
    need(values, [f"model_f_code{c}_mhz" for c in CHECK_CODES]
         + ["cal_ms", "cal_err_mhz", "cal_code", "drift_track_locked", "drift_plain_locked"])
    errors = []
    for code in CHECK_CODES:
        model_mhz = values[f"model_f_code{code}_mhz"]
        errors.append(100.0 * abs(model_mhz - transistor[code]) / transistor[code])
        print(f"f_code{code}_mhz = {transistor[code]:.4f}")
        print(f"model_f_code{code}_mhz = {model_mhz:.4f}")
    print(f"f_err_pct = {max(errors):.4f}")
    for name in ("cal_err_mhz", "cal_ms", "cal_code", "model_step_min_mhz", "model_step_max_mhz",
                 "drift_f_mhz", "drift_plain_locked", "drift_track_code_moved", "drift_track_locked"):
        print(f"{name} = {values[name]:.6g}")
    print(f"ring_mhz_per_ua = {ring['g1_mhz_per_ua'] + 2 * ring['g2_mhz_per_ua2'] * dac_current(weights, 512):.4f}")
    print(f"supply_mhz_per_mv = {ring['sv_mhz_per_mv']:.4f}")
    print(f"temp_mhz_per_c = {ring['st_mhz_per_c']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
