"""Makes the datasheet's plot of the vcm_s buffer's recovery from one top-plate kick:

  docs/vcms_kick.png   |e - e_final|, e = vcm_s - vcm, after the kick of C_V's bottom plate
                       (conversion, bs = 1), from t1's closing, at each corner, with the
                       instant t1 opens in a normal phase and the row's 10 uV; an optional
                       second run folder (the first cut's buffer) is drawn dashed

  python3 docs/vcms_plots.py RUN_FOLDER [FIRST_CUT_RUN_FOLDER]
      each a `signoff sim signoff/letherm.toml vcms_kick --corner tt,ss_cold,ff_hot --out FOLDER`

The PNG is a generated file: this script is its generator. A missing corner or table is
an error, never a gap in the plot.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lt_bench as lb  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
KICK = "conv_vbe"


def curve(folder, corner):
    """Time from t1's closing in the kicked phase, |e - e_final|, and t1's on-time in a normal phase."""
    path = Path(folder) / "spec" / "vcms_kick" / corner / f"vcms_kick_{KICK}.txt"
    table = lb.read_table(path, ["time", "de", "v(t1)"])
    t, de, t1 = table["time"], table["de"], table["v(t1)"]
    half = t1.max() / 2
    rises, falls = lb.crossings(t, t1, half), lb.crossings(t, t1, half, rising=False)
    if len(rises) < 4:
        raise lb.BenchError(f"{path}: t1 closes {len(rises)} times, where the bench's timeline closes it 4 times")
    on = falls[falls > rises[2]][0] - rises[2]
    t0 = rises[3]
    keep = (t >= t0) & (t <= t0 + 1.2e-6)
    return (t[keep] - t0) * 1e9, np.abs(de[keep]) * 1e6, on * 1e9


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 docs/vcms_plots.py RUN_FOLDER [FIRST_CUT_RUN_FOLDER]")
    try:
        runs = [(sys.argv[1], "-", "")]
        if len(sys.argv) == 3:
            runs.append((sys.argv[2], "--", " (first cut)"))
        fig, ax = plt.subplots(figsize=(7, 3.4), dpi=100)
        on_ns = []
        for folder, style, tag in runs:
            for k, corner in enumerate(CORNERS):
                t, e, on = curve(folder, corner)
                on_ns.append(on)
                ax.semilogy(t, np.maximum(e, 1e-2), style, color=f"C{k}", lw=1, label=f"{corner}{tag}")
    except lb.BenchError as error:
        sys.exit(f"vcms_plots: error: {error}")
    ax.axvline(min(on_ns), color="k", lw=0.8)
    ax.text(min(on_ns) + 10, 3e3, "t1 opens", fontsize=7)
    ax.axhline(10, color="k", lw=0.8, ls=":")
    ax.text(800, 13, "row: 10 uV", fontsize=7)
    ax.set_ylim(1e-2, 1e5)
    ax.set_xlabel("time from t1's closing (ns)")
    ax.set_ylabel("|e - e_final| (uV), e = vcm_s - vcm")
    ax.set_title("vcm_s buffer: recovery from C_V's kick (VSS -> vbe1, 40 ns into phi1)", fontsize=9)
    ax.legend(fontsize=7, ncol=2, loc="upper right")
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "vcms_kick.png")


if __name__ == "__main__":
    main()
