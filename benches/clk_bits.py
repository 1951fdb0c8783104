"""clk_bits: do the 64-cycle runs' solver settings hold over the clock range? (design review BR7)

  python3 benches/clk_bits.py        (signoff runs it, one corner and clock point a run)

lt_phases and lt_comp from the kit's netlist, clocked from the pin clk_in as in a chip (the clock of
benches/clock.py, set by signoff's --at rclk, tedge, duty, freq), with the logic letherm_ctrl by
d_cosim on the same pin, run twice on one netlist: with the settings of the 64-cycle runs
(clock.CHOSEN) and with a 1 ns largest step and reltol 1e-5 (clock.REFERENCE). BR7's failure was a
fully regenerated StrongARM that swapped its outputs inside one large time step while the clock pin
crossed the Schmitt input's threshold; this bench holds what that needs (the pin's edge, lt_phases'
Schmitt input and flip-flops, lt_comp's latch, the logic sampling bs) and leaves out what only
costs time: the comparator's inn is a first-order loop of ideal parts, a 1 pF node that the phase-2
enable t2 charges up by about STEP_UP when bs = 1 and down by about STEP_DOWN when bs = 0 (unequal,
so that the residues, and so the overdrives, do not repeat), and that lt_phases' rs resets to
VCM + RESET_OFFSET in the first phi1 of each run; inp is an ideal VCM (the front end's vcm at the
end of start-up is 0.578 / 0.606 / 0.561 V at tt / ss_cold / ff_hot: datasheet, start-up table).

The logic is built for this bench at N = 4 and WAIT = 1 (make cosim with BUILD=build/cosim_bits,
under a lock, so that runs in parallel build it once). Its reset is released in the start's phi1, so
that CYCLES = 11 cycles hold the wait's two resets, a calibration run (cycles 3 to 6) and a conversion
(cycles 7 to 10), each counted by the logic and published at the next run's first fall.
The comparator starts from a held state (.ic on its StrongARM's outputs, as the overdrive at the
start sets it): from the balanced point that the operating point leaves, the first time steps
resolved it either way, and the two runs once started from opposite bits.

Cost (ff_hot, 1 MHz, 3.3 kOhm, 100 ns edges, build/clkbits_pwl2n_ff_a): about 55 s of CPU for the
chosen settings' run and 115 s for the reference's.

With the settings before BR7 (clock.TODAY: the clock as a pulse, a 20 ns largest step) this bench
at ff_hot, 1 MHz, 50 %, 3.3 kOhm gave 3 latch flips with 100 ns edges and 1 with 80 ns edges, each a
swap of the StrongARM's outputs some 10 ns before phi1 fell, and a calibration count that the logic
got wrong (build/clkbits_today_ff_b): BR7's failure, which the chosen settings hold.

Figures:
  bits_differ      cycles whose bit (bs in the middle of the source clock's low phase) differs between
                   the two runs, over cycles 1 to CYCLES - 1
  latch_flips      cycles of the first run (the chosen settings) in which lt_comp's StrongARM swaps
                   its regenerated outputs (oa - ob from above vdd/2 to below -vdd/2, or back) within
                   one phi1, or in which bs moves outside its decision window (DECISION_WINDOW after
                   phi1's rise)
  latch_flips_ref  the same in the reference run
  count_mismatch   runs (between two resets, N transfers) of the first run whose count, as the logic
                   published it (dc or d at its valid pulse), differs from the zeros of its sampled bits
  counts_checked   runs whose count was checked (a calibration run and at least one conversion, or
                   the bench fails)
  cpu_s, cpu_ref_s the CPU time of each ngspice run (its own `rusage` figure)
A run that does not simulate, a table that is short or garbled, a run of the wrong length or a
missing valid pulse end the bench with an error and a non-zero exit: never a figure.
"""

import fcntl
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clock  # noqa: E402
import lt_bench as lb  # noqa: E402

N = 4  # the logic's run length for this bench
WAIT = 1
# The logic's reset is released in the start's phi1 (T_RELEASE into it); its two-stage synchroniser
# starts the sequence at the second fall, WAIT = 1 cycle follows, and the calibration run is cycles
# 3 to 6, the conversion cycles 7 to 10; the conversion's count is published at the fall of cycle 11.
T_RELEASE = 0.2  # periods
CYCLES = 11  # cycles simulated after the start's phi1; the run stops STOP_AFTER past cycle 11's fall
STOP_AFTER = 0.15  # periods
VCM = 0.58  # the comparator's reference (V)
RESET_OFFSET = 7e-3  # the reset level above VCM, as an OTA's offset puts it (V)
C_NODE = 1e-12  # the loop's node (F)
STEP_UP, STEP_DOWN = 80e-3, 50e-3  # its steps in a 480 ns t2 (V)
DECISION_WINDOW = 60e-9  # lt_comp decides 1 mV within 30 ns at every corner (architecture: lt_comp)
COUNT_BITS = 7
LIB_BUILD = "build/cosim_bits"
RUNS = (("chosen", clock.CHOSEN), ("reference", clock.REFERENCE))
SAVED = (["v(clks)", "v(clk_in)", "v(phi1)", "v(phi2)", "v(bs)", "v(inn)", "v(xcmp.oa)", "v(xcmp.ob)", "v(cal)",
          "v(rst_int)", "v(rs)", "v(d_valid)", "v(dc_valid)"]
         + [f"v(d{i})" for i in range(COUNT_BITS)] + [f"v(dc{i})" for i in range(COUNT_BITS)])
NAMES = ["time"] + SAVED

DECK = """* clk_bits ({run}): lt_phases, lt_comp and the logic from the clock pin; benches/clk_bits.py
.include {header}
.include {netlist}
{logic}
vdd vdd 0 {vdd}
* the clock pin (benches/clock.py): {clock_about}
{clock}
* the comparator's reference and its input, a first-order loop of ideal parts (see clk_bits.py)
vcm vcm 0 {vcm}
vrl rlev 0 {reset_level}
xph vdd 0 clk_in cal rst_int bs phi1 phi2 t1 t1b t2 t2b v1 v1b v0 v0b a1 a1b a2 a2b rs rsb lt_phases
xcmp vdd 0 vcm inn phi1 bs lt_comp
cnode inn 0 {c_node}
bint 0 inn i = v(t2)/{vdd} * (v(bs)/{vdd} * {i_up} - (1 - v(bs)/{vdd}) * {i_down})
srs inn rlev rs 0 lt_rs
.model lt_rs sw vt={half} vh=0.1 ron=10k roff=1e12
.ic v(inn)={reset_level}
* the logic: reset released in the start's phi1, then WAIT, a calibration run and a conversion
vrst rst_n 0 pwl(0 0 {t_rst} 0 {t_rst2} {vdd})
* the comparator's start: the operating point (phi1, the latch evaluating) leaves the StrongARM at
* its balanced point, which the first time steps then resolve either way whatever the 7 mV of
* overdrive (the two runs once started with opposite bits); held here in the state that the
* overdrive gives (inn above inp: oa high, ob low, the SR latch's lq low as its own .ic, bs low)
.ic v(xcmp.oa)={vdd} v(xcmp.ob)=0
xlog clk_in rst_n bs 0
+ 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0
+ 0 cal rst_int d_valid dc_valid hb
+ d0 d1 d2 d3 d4 d5 d6 dc0 dc1 dc2 dc3 dc4 dc5 dc6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid letherm_logic
.save {saved}
.control
set num_threads=1
* noopiter: the operating point goes straight to gmin stepping, the cells held by their .ic (as in
* clk_sweep and run64)
option noopiter
{options}
tran 2n {t_stop} 0 {tmax}
set wr_singlescale
set wr_vecnames
wrdata {table} {saved}
rusage time
.endc
.end
"""


def logic_library(root=lb.ROOT):
    """letherm_logic's subcircuit with the library built at N and WAIT (make cosim into LIB_BUILD,
    under a lock: runs in parallel build it once, and make leaves an up-to-date library alone)."""
    build = root / LIB_BUILD
    build.mkdir(parents=True, exist_ok=True)
    with open(build / "make.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", f"BUILD={LIB_BUILD}", f"COSIM_N={N}", f"COSIM_WAIT={WAIT}", "cosim"],
                                cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    model = build / "cosim" / "letherm_cosim_model.spice"
    if result.returncode != 0 or not model.is_file():
        raise lb.BenchError(f"make cosim at N = {N} into {LIB_BUILD} failed: {result.stdout[-400:]}")
    text = lb.project_file("spice/letherm_logic.spice").read_text()
    include = re.compile(r"(?im)^\s*\.include\s+\S*letherm_cosim_model\.spice\s*$")
    if len(include.findall(text)) != 1:
        raise lb.BenchError("spice/letherm_logic.spice does not include letherm_cosim_model.spice once: cannot point it at this bench's library")
    return include.sub(f".include {model}", text)


def deck_text(run, solver, clk, env, logic, t_stop, table):
    vdd = env["VDD"]
    t_rst = T_RELEASE * clk.period
    return DECK.format(
        run=run, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], logic=logic, vdd=vdd,
        clock=solver.source(clk, vdd, t_stop),
        clock_about=f"{clk.freq / 1e6:g} MHz, {clk.duty * 100:g} % duty, {clk.tedge * 1e9:g} ns edges through {clk.rclk:g} Ohm",
        vcm=VCM, reset_level=VCM + RESET_OFFSET, c_node=C_NODE, half=vdd / 2,
        i_up=f"{STEP_UP * C_NODE / 480e-9:.6g}", i_down=f"{STEP_DOWN * C_NODE / 480e-9:.6g}",
        t_rst=f"{t_rst:.9g}", t_rst2=f"{t_rst + 20e-9:.9g}", saved=" ".join(SAVED),
        options=solver.options(), tmax=f"{solver.tmax:g}", t_stop=f"{t_stop:.9g}", table=table)


def cpu_seconds(log):
    """ngspice's own `rusage time` figure from a run's log."""
    found = re.findall(r"(?im)^\s*Total (?:analysis|elapsed) time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not found:
        raise lb.BenchError("the ngspice log gives no 'Total ... time (seconds)' line (rusage time)")
    return float(found[0])


def word(table, prefix, when, vdd):
    return sum(int(lb.at(table["time"], table[f"v({prefix}{i})"], when) > vdd / 2) << i for i in range(COUNT_BITS))


def cycle_bits(table, vdd, clk, cycles=CYCLES):
    """bs of cycles 1 .. cycles - 1, read in the middle of the source clock's low phase, when the
    comparator's latch holds the decision taken at the cycle's rise."""
    when = np.array([k * clk.period + clk.high + (1 - clk.duty) * clk.period / 2 for k in range(1, cycles)])
    if table["time"][-1] < when[-1]:
        raise lb.BenchError(f"the transient ends at {table['time'][-1]*1e6:.3f} us, before cycle {cycles - 1}'s bit")
    return [int(v > vdd / 2) for v in lb.at(table["time"], table["v(bs)"], when)]


def latch_flips(table, vdd, window=DECISION_WINDOW):
    """Cycles with a swap of the StrongARM's regenerated outputs within one phi1, or with bs moving
    outside the decision window that follows phi1's rise (from the first phi1 rise on)."""
    t, half = table["time"], vdd / 2
    rises = lb.crossings(t, table["v(phi1)"], half)
    falls = lb.crossings(t, table["v(phi1)"], half, rising=False)
    if len(rises) < 2:
        raise lb.BenchError(f"{len(rises)} phi1 rises in the transient: lt_phases made no cycles")
    moves = np.sort(np.concatenate([lb.crossings(t, table["v(bs)"], half), lb.crossings(t, table["v(bs)"], half, rising=False)]))
    diff = table["v(xcmp.oa)"] - table["v(xcmp.ob)"]
    state = np.where(diff > half, 1, np.where(diff < -half, -1, 0))
    flips = []
    for k, rise in enumerate(rises):
        end = rises[k + 1] if k + 1 < len(rises) else t[-1]
        fall = falls[falls > rise]
        fall = fall[0] if len(fall) else t[-1]
        held = state[(t > rise) & (t < fall)]
        held = held[held != 0]
        swaps = int(np.sum(held[1:] != held[:-1]))
        late = [m for m in moves if rise + window < m < end]
        if swaps or late:
            flips.append((rise, swaps, late))
    # bs moving before the first rise is the start settling, not a decision
    return flips


def run_counts(table, vdd):
    """(cal, logic's count, zeros of the sampled bits) of each run between two resets with N
    transfers; bit k is bs in the middle of cycle k's phi2, as run64 reads it."""
    t, half = table["time"], vdd / 2
    resets = lb.crossings(t, table["v(rs)"], half)
    phi2_up = lb.crossings(t, table["v(phi2)"], half)
    phi2_down = lb.crossings(t, table["v(phi2)"], half, rising=False)
    out = []
    for start, nxt in zip(resets, resets[1:]):
        rises = phi2_up[(phi2_up > start) & (phi2_up < nxt)]
        if len(rises) <= 1:
            continue  # the wait's resets, back to back
        if len(rises) != N:
            raise lb.BenchError(f"{len(rises)} phi2 pulses between the resets at {start*1e6:.3f} and {nxt*1e6:.3f} us, where the logic's runs are N = {N}")
        falls = np.array([phi2_down[phi2_down > r][0] if np.any(phi2_down > r) else np.inf for r in rises])
        if not np.all(np.isfinite(falls)):
            raise lb.BenchError(f"a phi2 of the run from {start*1e6:.3f} us does not end")
        zeros = sum(1 for v in lb.at(t, table["v(bs)"], (rises + falls) / 2) if v < half)
        cal = lb.at(t, table["v(cal)"], start + 100e-9) > half
        valid = lb.crossings(t, table["v(dc_valid)" if cal else "v(d_valid)"], half)
        valid = valid[valid > falls[-1]]
        if not len(valid):
            if t[-1] < nxt + 1.5e-6:
                continue  # the transient ends before this run's count is published
            raise lb.BenchError(f"the logic published no {'dc' if cal else 'd'}_valid after the run ending at {falls[-1]*1e6:.3f} us")
        out.append((bool(cal), word(table, "dc" if cal else "d", valid[0] + 100e-9, vdd), zeros))
    return out


def main():
    try:
        env = lb.settings()
        vdd, folder = env["VDD"], env["DIR"]
        clk = clock.from_env()
        t_stop = clk.fall(CYCLES) + STOP_AFTER * clk.period
        logic = logic_library()
        got = {}
        for run, solver in RUNS:
            deck = folder / f"clk_bits_{run}.sp"
            deck.write_text(deck_text(run, solver, clk, env, logic, t_stop, folder / f"clk_bits_{run}.txt"))
            log = lb.ngspice(deck, folder / f"clk_bits_{run}.log")
            table = lb.read_table(folder / f"clk_bits_{run}.txt", NAMES)
            got[run] = dict(table=table, cpu=cpu_seconds(log), bits=cycle_bits(table, vdd, clk), flips=latch_flips(table, vdd))
        counts = run_counts(got["chosen"]["table"], vdd)
        if not any(cal for cal, _, _ in counts) or not any(not cal for cal, _, _ in counts):
            raise lb.BenchError(f"the run holds {sum(c for c, _, _ in counts)} checked calibration and {sum(not c for c, _, _ in counts)} checked conversion counts, where one of each is due")
    except (lb.BenchError, ValueError) as error:
        lb.fail("clk_bits", str(error))
    a, b = got["chosen"]["bits"], got["reference"]["bits"]
    for run in ("chosen", "reference"):
        print(f"clk_bits: {run}: bits {''.join(map(str, got[run]['bits']))}", file=sys.stderr)
        for rise, swaps, late in got[run]["flips"]:
            print(f"clk_bits: {run}: phi1 of {rise*1e6:.4f} us: {swaps} swaps of lt_comp's outputs, bs moved at "
                  + (", ".join(f"{m*1e6:.4f}" for m in late) or "no other time") + " us", file=sys.stderr)
    for cal, logic_count, zeros in counts:
        if logic_count != zeros:
            print(f"clk_bits: chosen: a {'calibration' if cal else 'conversion'} run counted {logic_count} where its bits hold {zeros} zeros", file=sys.stderr)
    lb.figure("bits_differ", sum(x != y for x, y in zip(a, b)))
    lb.figure("latch_flips", len(got["chosen"]["flips"]))
    lb.figure("latch_flips_ref", len(got["reference"]["flips"]))
    lb.figure("count_mismatch", sum(1 for _, c, z in counts if c != z))
    lb.figure("counts_checked", len(counts))
    lb.figure("cpu_s", got["chosen"]["cpu"])
    lb.figure("cpu_ref_s", got["reference"]["cpu"])


if __name__ == "__main__":
    main()
