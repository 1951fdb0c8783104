"""Makes the datasheet's plots from a finished `signoff run signoff/letherm.toml`:

  docs/conv64_tt.png   the integrator state x = vint - vcm through the 64-cycle
                       conversion at tt, on transistors, with the model's x from the
                       same first bit and state (bench conv64)
  docs/dvbe.png        the signed dVBE error against (kT/q) ln 8 at -40, 25 and 85 C,
                       each corner (bench dvbe)

  python3 docs/plots.py [RUN_FOLDER [CONV64_RUN_FOLDER]]
      (default build/signoff/letherm for both; the second may be a `signoff sim ... conv64 --out`)

The PNGs are generated files: this script is their generator.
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
sys.path.insert(0, str(ROOT))
import lt_bench as lb  # noqa: E402
import run64  # noqa: E402


def conv64_plot(run, out):
    folder = run / "spec" / "conv64" / "tt"
    table = lb.read_table(folder / "conv64.txt", ["time", "v(vint)", "v(vcm)", "v(phi1)"])
    vdd = float(re.search(r"^vdd vdd 0 (\S+)", (folder / "conv64.sp").read_text(), re.M)[1])
    session = run64.read_session(folder, "conv64", vdd, "conv")  # the bench's own reading: op, the terms, the run
    op, got = session["op"], session["got"]
    model = run64.predict(session, "conv")  # model.converter.run from bit 1, as the bench predicts
    t = table["time"]
    x = table["v(vint)"] - table["v(vcm)"]
    # the transistors' x after each transfer: at each phi1 rise after the run's reset, before its decision
    ends = lb.crossings(t, table["v(phi1)"], vdd / 2)
    ends = ends[ends > got["start"]][: run64.N]
    x_tr = np.concatenate([[got["x_reset"]], lb.at(t, x, ends - 1e-9)])
    cycles = np.arange(run64.N + 1)
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=100)
    ax.plot(cycles, x_tr * 1e3, "o", ms=3, label="transistors: vint - vcm after each transfer")
    ax.plot(cycles, np.asarray(model.x).reshape(-1) * 1e3, "x", ms=4, color="C3", label="model (converter.run), same first bit")
    ax.set_xlabel("cycle")
    ax.set_ylabel("x (mV)")
    ax.set_title(f"conv64 at tt: D = {got['bits'].count(0)} (model {int(model.d[0])}), VBE = {op['vbe']*1e3:.1f} mV", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def dvbe_plot(run, out):
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ("tt", "ss_cold", "ff_hot"):
        points = []
        for folder in sorted((run / "spec" / "dvbe").glob(f"{corner}_temp_*")):
            text = (folder / "run.log").read_text(errors="replace")
            temp = float(re.search(r"^temp_c = (\S+)", text, re.M)[1])
            err = float(re.search(r"^err_signed_pct = (\S+)", text, re.M)[1])
            points.append((temp, err))
        if not points:
            raise SystemExit(f"plots: no dvbe runs for {corner} under {run}")
        points.sort()
        ax.plot(*zip(*points), marker="o", label=corner)
    ax.axhline(1, color="k", lw=0.6, ls="--")
    ax.axhline(-1, color="k", lw=0.6, ls="--")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("dVBE error (%)")
    ax.set_title("dVBE against (kT/q) ln 8, row limit ±1 %", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "letherm"
    if not run.is_dir():
        raise SystemExit(f"plots: {run} is not a finished signoff run folder")
    conv_run = Path(sys.argv[2]) if len(sys.argv) > 2 else run
    conv64_plot(conv_run, ROOT / "docs" / "conv64_tt.png")
    dvbe_plot(run, ROOT / "docs" / "dvbe.png")


if __name__ == "__main__":
    main()
