"""Makes the datasheet's model plots from a finished run of the model benches:

  docs/temp_error.png   model_temp: the error of each reading, |temperature(CODE) - T| with its
                        sign, against T, every corner and mismatch sample, at 1.62, 1.80 and
                        1.98 V (each reading after its own power-up calibration, trim at 25 C)
  docs/offsets.png      model_cal: the calibrated and the uncalibrated offset (codes) of the
                        conversions after a power-up at each temperature, every corner and sample

  python3 docs/model_plots.py [SPEC_FOLDER ...]
      (default build/signoff/letherm/spec: a folder that holds model_temp/ or model_cal/, one run
       folder a corner and sample, each with its readings.csv or offsets.csv; several folders
       add up, e.g. CI's and `make model_corners`' build/model_corners/spec)

The PNGs are generated files: this script is their generator. A run folder without its table
is an error, so a plot never leaves a run out silently.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def tables(specs, bench, name):
    """{run folder name: rows} of every run of a bench in the folders; a run without its table
    is an error, and so is the same run in two folders."""
    folders = sorted(p for spec in specs if (spec / bench).is_dir() for p in (spec / bench).iterdir() if p.is_dir())
    if not folders:
        raise SystemExit(f"{', '.join(str(s / bench) for s in specs)}: no runs")
    out = {}
    for folder in folders:
        path = folder / name
        if folder.name in out:
            raise SystemExit(f"{folder}: the run {folder.name} is in two of the folders")
        if not path.is_file():
            raise SystemExit(f"{path}: missing (a run of {bench} without its table)")
        out[folder.name] = np.genfromtxt(path, delimiter=",", names=True)
    return out


def corner_of(run):
    return next((c for c in COLOURS if run == c or run.startswith(c + "_")), None)


def temp_error_plot(specs, out):
    runs = tables(specs, "model_temp", "readings.csv")
    fig, ax = plt.subplots(figsize=(7, 4))
    seen, worst = set(), 0.0
    for run, rows in runs.items():
        corner = corner_of(run)
        for supply, marker in ((1.62, "v"), (1.80, "o"), (1.98, "^")):
            pick = np.isclose(rows["supply_v"], supply)
            label = corner if corner not in seen else None
            seen.add(corner)
            ax.plot(rows["temp_c"][pick], rows["error_c"][pick], marker, ms=2.5, color=COLOURS.get(corner, "k"),
                    alpha=0.35, label=label)
        worst = max(worst, float(np.max(np.abs(rows["error_c"]))))
    ax.axhline(3, color="k", lw=0.8, ls="--")
    ax.axhline(-3, color="k", lw=0.8, ls="--", label="row: ±3 C")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("reading - temperature (C)")
    ax.set_title(f"model_temp: {len(runs)} runs (corners x samples), 1.62 / 1.80 / 1.98 V; worst {worst:.2f} C")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def offsets_plot(specs, out):
    runs = tables(specs, "model_cal", "offsets.csv")
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6))
    seen = set()
    for run, rows in runs.items():
        corner = corner_of(run)
        label = corner if corner not in seen else None
        seen.add(corner)
        colour = COLOURS.get(corner, "k")
        ax1.plot(rows["temp_c"], rows["cal_offset_codes"], ".", ms=2, color=colour, alpha=0.4, label=label)
        ax2.plot(rows["temp_c"], rows["uncal_offset_codes"], ".", ms=2, color=colour, alpha=0.4, label=label)
    for ax, title in ((ax1, "calibrated offset (row ±1 code)"), (ax2, "uncalibrated offset (reported)")):
        ax.set_xlabel("temperature (C)")
        ax.set_ylabel("codes")
        ax.set_title(title, fontsize=10)
        ax.grid(alpha=0.3)
    ax1.axhline(1, color="k", lw=0.8, ls="--")
    ax1.axhline(-1, color="k", lw=0.8, ls="--")
    ax1.legend(fontsize=8)
    fig.suptitle(f"model_cal: power-up at each temperature, 3 conversions, {len(runs)} runs", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main():
    specs = [Path(a) for a in sys.argv[1:]] or [ROOT / "build/signoff/letherm/spec"]
    temp_error_plot(specs, ROOT / "docs/temp_error.png")
    offsets_plot(specs, ROOT / "docs/offsets.png")


if __name__ == "__main__":
    main()
