"""Prints the table of every row of the specification and of the project, with each corner's
worst figure, from a finished `signoff run signoff/letherm.toml` (its spec/values.csv), for the
datasheet's "Every row of the specification" and the README's results. The tables in those
files are this script's output, pasted; it is their generator.

  python3 docs/row_table.py [RUN_FOLDER]      (default build/signoff/letherm)

For each row: the limit, the worst value at tt, ss_cold and ff_hot over everything the row
runs there (samples, temperatures, clock points), and what was simulated:
  extracted   the bench holds the drawn integ_core as extracted (capacitance), the other
              blocks from their schematics
  schematic   schematics only (the bench holds no integ_core)
  model       the behavioural model, its parameters extracted in each run from the circuit
  RTL         the logic in Verilator or Icarus; layout: the logic's routed design
A row with no value at a corner it runs at is an error: the table never leaves a run out.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
WHAT = {"model_cal": "model", "model_temp": "model", "logic_tb": "RTL", "logic_reset": "RTL",
        "logic_flow": "layout (sky130hd)", "dvbe": "schematic", "clk_bits": "schematic"}


def rows():
    """Every [[spec]] of the locked limits and of the project's configuration, in order."""
    config = tomllib.loads((ROOT / "signoff/letherm.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits["spec"] + config.get("spec", [])


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']} {unit}"
    if "min" in spec:
        return f"≥ {spec['min']} {unit}"
    if "max" in spec:
        return f"≤ {spec['max']} {unit}"
    return "reported"


def number(value):
    return f"{value:.4g}"


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/letherm"
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: missing (a finished signoff run's spec/values.csv)")
    values = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            corner = line["where"].split()[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
    print("| Row | Figure | Limit | tt | ss_cold | ff_hot | Simulated | Status |")
    print("|---|---|---|---|---|---|---|---|")
    for spec in rows():
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        # A row with samples and no corners draws its samples at the typical corner (signoff help spec).
        corners = spec.get("corners") or (["tt"] if "samples" in spec else list(CORNERS))
        got = values.get(name, {})
        cells, status = [], "met"
        for corner in CORNERS:
            if corner not in corners:
                cells.append("—")
                continue
            if corner not in got:
                if spec.get("stretch"):
                    cells.append("not in the run")
                    status = "stretch: printed by signoff sim, not judged in signoff run"
                    continue
                raise SystemExit(f"{path}: row {name} has no value at {corner}")
            vals = got[corner]
            worst = min(vals) if "min" in spec and "max" not in spec else max(vals)
            cells.append(number(worst))
            if ("max" in spec and worst > spec["max"]) or ("min" in spec and worst < spec["min"]):
                status = "missed" + (" (stretch)" if spec.get("stretch") else "")
        if "min" not in spec and "max" not in spec:
            status = "reported"
        samples = f", {spec['samples']} samples" if "samples" in spec else ""
        what = WHAT.get(bench, "extracted")
        print(f"| {name}{' (stretch)' if spec.get('stretch') else ''} | {spec['figure']}{samples} | {limit_text(spec)} | "
              + " | ".join(cells) + f" | {what} | {status} |")


if __name__ == "__main__":
    main()
