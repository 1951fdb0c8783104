"""Makes the datasheet's noise plot from the noise bench's runs:

  docs/noise.png   left: the thermal noise density of one sample of the top node's charge,
                   over C_V, in each of the four conversion configurations at tt (flicker
                   left out, as the bench does); right: res_c at each corner beside the
                   bench's other readings (every sample independent, no cancellation
                   between the phases, flicker added) and the stretch row's 0.1 C

  python3 docs/noise_plots.py FOLDER [FOLDER ...]
      each FOLDER a `signoff sim signoff/letherm.toml noise --out FOLDER` (or a signoff run);
      the corners are read from FOLDER/spec/noise/<corner>/

The PNG is a generated file: this script is its generator.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lt_bench as lb  # noqa: E402
import noise  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SHOWN = (("res_c", "estimate (res_c)"), ("res_white_c", "samples independent"),
         ("res_nocancel_c", "no cancellation"), ("res_flicker_c", "with flicker (1 Hz)"))
LABELS = {"ph1_vbe": "phi1, bs = 1", "ph2_vbe": "phi2, bs = 1", "ph1_dvbe": "phi1, bs = 0", "ph2_dvbe": "phi2, bs = 0"}


def figures(folder):
    text = (folder / "command.log").read_text()
    got = {m[0]: float(m[1]) for m in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    missing = [name for name, _ in SHOWN if name not in got] + [n for n in ("cv_ff",) if n not in got]
    if missing:
        raise lb.BenchError(f"{folder / 'command.log'} lacks {missing}")
    return got


def main(folders):
    runs = {}
    for top in map(Path, folders):
        for corner in CORNERS:
            folder = top / "spec" / "noise" / corner
            if folder.is_dir():
                runs[corner] = folder
    if "tt" not in runs:
        raise lb.BenchError(f"no noise run at tt under {folders}")
    fig, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=100)
    cv = figures(runs["tt"])["cv_ff"] * 1e-15
    for name, label in LABELS.items():
        plot = noise.read_raw(runs["tt"] / f"{name}.raw")
        f = plot["frequency"]
        dens = noise.white(noise.parse_generators(plot))
        total = sum(v ** 2 for v in dens.values()) / (noise.SENSE_GAIN * 2 * np.pi * f) ** 2
        left.loglog(f, np.sqrt(total) / cv * 1e9, label=label)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("charge noise / C_V (nV/√Hz)")
    left.set_title("one sample, tt, thermal", fontsize=9)
    left.set_xlim(1, 1e10)
    left.grid(True, which="major", alpha=0.3)
    left.legend(fontsize=7)
    corners = [c for c in CORNERS if c in runs]
    got = {c: figures(runs[c]) for c in corners}
    x = np.arange(len(corners))
    width = 0.2
    for i, (name, label) in enumerate(SHOWN):
        right.bar(x + (i - 1.5) * width, [got[c][name] for c in corners], width, label=label)
    right.axhline(0.1, color="k", lw=0.8, ls="--")
    right.text(x[-1] + 0.45, 0.1, " 0.1 C", va="center", fontsize=7)
    right.set_xticks(x, corners)
    right.set_ylabel("rms over one conversion (C)")
    right.set_title("temperature noise, N = 1024", fontsize=9)
    right.set_ylim(0, 0.15)
    right.legend(fontsize=7, loc="upper left", ncol=2)
    fig.tight_layout()
    out = ROOT / "docs" / "noise.png"
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 docs/noise_plots.py FOLDER [FOLDER ...]")
    try:
        main(sys.argv[1:])
    except lb.BenchError as error:
        sys.exit(f"noise_plots: {error}")
