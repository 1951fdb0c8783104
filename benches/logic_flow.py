#!/usr/bin/env python3
"""logic_flow: letherm_ctrl through OpenROAD-flow-scripts on sky130hd, and its figures.

Runs `make flow` (mk/flow.mk: ORFS from synthesis to the final GDS at 1 MHz,
then the flow's KLayout DRC, all under build/flow), then reads the routed
design (6_final.odb with the flow's extraction, 6_final.spef) in OpenROAD,
one corner's Liberty a session (flow/report.tcl), the committed SDC
(flow/constraint.sdc) with 5 % derates early and late, and prints, as
"name = number":

  setup_slack_slow_ns, hold_slack_slow_ns   ss, 1.60 V, -40 C (flow/corners.mk)
  setup_slack_fast_ns, hold_slack_fast_ns   ff, 1.95 V, -40 C
      worst slack of the max (setup, recovery) and min (hold, removal) checks
  drc_violations        drc_route_violations + drc_klayout_violations
                        + drc_magic_violations
  drc_route_violations  the detailed router's DRC (last "Number of violations"
                        in its log, and the entries of 5_route_drc.rpt: both
                        must agree)
  drc_klayout_violations  items of the flow's KLayout DRC (6_drc.lyrdb; the
                        platform's deck: back-end and off-grid rules)
  drc_magic_violations  Magic's full sky130A deck, front end included, on the
                        final GDS (6_magic_drc.rpt, from flow/magic_drc.tcl)
  antenna_violations    nets that check_antennas finds on the routed design
  antenna_pin_violations  their pins
  cells                 instances but fill, well taps and decaps
  cell_area_um2         their area
  area_um2              the die, the block's footprint
  power_uw              report_power at 1 MHz, typical corner (tt, 1.80 V,
                        25 C), activities propagated from the inputs (bs one
                        transition a cycle, the others static): an estimate

Every figure is parsed from a report or log that must exist; a missing one,
a line that does not parse or a figure found twice ends the bench with an
error naming the file. The bench's own logs go to build/flow/bench/.

    python3 benches/logic_flow.py            the whole bench (signoff runs this)
    python3 benches/logic_flow.py --reuse    skip the flow, judge build/flow as
                                             it stands (while working on this script)
"""

import argparse
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
BASE = Path("sky130hd") / "letherm_ctrl" / "base"
RESULTS = FLOW / "results" / BASE
REPORTS = FLOW / "reports" / BASE
LOGS = FLOW / "logs" / BASE
WORK = FLOW / "bench"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS_MK = ROOT / "flow" / "corners.mk"
REPORT_TCL = ROOT / "flow" / "report.tcl"

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise BenchError(f"{path.relative_to(ROOT)} is missing")
    return path


def one(pattern, text, where, what):
    """The single match of pattern in text (its groups), or an error naming where."""
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"{where}: expected one line of {what}, found {len(found)}")
    return found[0]


def number(s, where, what):
    try:
        v = float(s)
    except ValueError:
        raise BenchError(f"{where}: {what} '{s}' is not a number") from None
    if not math.isfinite(v):
        raise BenchError(f"{where}: {what} is {s} (no path was timed?)")
    return v


def corner_libs():
    """The three Liberty paths of flow/corners.mk, with $(PDK_ROOT) expanded."""
    text = need(CORNERS_MK).read_text()
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    libs = {}
    for name, key in (("slow", "LETHERM_SLOW_LIB"), ("fast", "LETHERM_FAST_LIB"),
                      ("typical", "LETHERM_TYP_LIB")):
        path = one(rf"^{key}\s*:=\s*(\S+)\s*$", text, "flow/corners.mk", key)
        path = Path(path.replace("$(PDK_ROOT)", pdk))
        if "$" in str(path) or not path.is_file():
            raise BenchError(f"flow/corners.mk: {key} names no file: {path}")
        libs[name] = path
    return libs


def run_flow():
    log = FLOW.parent / "flow_make.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        rc = subprocess.call(["make", "-s", "flow"], cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
    if rc != 0:
        sys.stderr.write(log.read_text()[-3000:])
        raise BenchError(f"make flow failed (exit {rc}; log: {log.relative_to(ROOT)})")


def openroad(corner, lib):
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / f"{corner}.log"
    env = dict(os.environ, LETHERM_CORNER=corner, LETHERM_LIB=str(lib),
               LETHERM_ODB=str(need(RESULTS / "6_final.odb")),
               LETHERM_SPEF=str(need(RESULTS / "6_final.spef")),
               LETHERM_SDC=str(need(SDC)), LETHERM_WORK=str(WORK))
    with open(log, "w") as f:
        rc = subprocess.call(["openroad", "-no_init", "-threads", "1", "-exit", str(REPORT_TCL)],
                             cwd=ROOT, env=env, stdout=f, stderr=subprocess.STDOUT)
    text = log.read_text()
    where = str(log.relative_to(ROOT))
    if rc != 0:
        raise BenchError(f"openroad at the {corner} corner failed (exit {rc}; log: {where})")
    for m in re.finditer(r"^\[?ERROR.*$|^Error:.*$", text, flags=re.M):
        raise BenchError(f"{where}: {m.group(0)}")
    one(rf"^== corner {corner}: (.+)$", text, where, "the corner's banner")
    n = int(one(r"^letherm unannotated_connected (\d+)$", text, where, "unannotated drivers"))
    if n:
        raise BenchError(f"{where}: {n} connected drivers have no parasitics from 6_final.spef")
    return text, where


def slacks(text, where):
    setup = number(one(rf"^worst slack max ({NUM}|\S+)$", text, where, "worst slack max"), where, "setup slack")
    hold = number(one(rf"^worst slack min ({NUM}|\S+)$", text, where, "worst slack min"), where, "hold slack")
    return setup, hold


def power_uw(text, where):
    one(r"^(Group\s+Internal\s+Switching\s+Leakage\s+Total)\s*$", text, where, "report_power's header")
    one(r"^\s+Power\s+Power\s+Power\s+(Power \(Watts\))\s*$", text, where, "report_power's units (Watts)")
    total = one(rf"^Total\s+{NUM}\s+{NUM}\s+{NUM}\s+({NUM})\s+100\.0%\s*$", text, where, "report_power's Total line")
    return number(total, where, "total power") * 1e6


def antennas(text, where):
    nets = int(one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, where, "check_antennas' net count"))
    pins = int(one(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", text, where, "check_antennas' pin count"))
    return nets, pins


def cells(text, where):
    n = int(one(r"^letherm cells logic (\d+)$", text, where, "the cell count"))
    a = number(one(rf"^letherm area cells_um2 ({NUM})$", text, where, "the cells' area"), where, "cell area")
    die = number(one(rf"^letherm area die_um2 ({NUM})$", text, where, "the die area"), where, "die area")
    return n, a, die


def route_drc():
    log = need(LOGS / "5_2_route.log")
    where = str(log.relative_to(ROOT))
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log.read_text(), flags=re.M)
    if not counts:
        raise BenchError(f"{where}: no line 'Number of violations = n' (did detailed routing run?)")
    n_log = int(counts[-1])
    rpt = need(REPORTS / "5_route_drc.rpt")
    n_rpt = len(re.findall(r"^\s*violation type:", rpt.read_text(), flags=re.M))
    if n_rpt != n_log:
        raise BenchError(f"{rpt.relative_to(ROOT)} lists {n_rpt} violations, its log {where} {n_log}")
    return n_log


def klayout_drc():
    rdb = need(REPORTS / "6_drc.lyrdb")
    where = str(rdb.relative_to(ROOT))
    try:
        root = ET.parse(rdb).getroot()
    except ET.ParseError as e:
        raise BenchError(f"{where}: not a readable report database ({e})") from None
    if root.tag != "report-database":
        raise BenchError(f"{where}: root element is {root.tag}, not report-database")
    gen = root.findtext("generator") or ""
    if "sky130hd_drc.lydrc" not in gen:
        raise BenchError(f"{where}: generated by '{gen}', not the flow's deck build/flow/sky130hd_drc.lydrc")
    rules = root.findall("./categories/category")
    items = root.find("items")
    if not rules or items is None:
        raise BenchError(f"{where}: no rule categories or no items element (the deck did not run)")
    return len(items.findall("item"))


def magic_drc():
    rpt = need(REPORTS / "6_magic_drc.rpt")
    where = str(rpt.relative_to(ROOT))
    text = rpt.read_text()
    one(r"^design letherm_ctrl style (drc\(full\)) gds \S+$", text, where, "the header (design, deck style)")
    total = int(one(r"^total (\d+)$", text, where, "the total"))
    rules = [int(n) for n in re.findall(r"^rule: .* count (\d+)$", text, flags=re.M)]
    lines = [l for l in text.splitlines() if l.strip()]
    if len(lines) != 2 + len(rules):
        raise BenchError(f"{where}: {len(lines) - 2 - len(rules)} lines that are neither a rule nor the total")
    if sum(rules) != total:
        raise BenchError(f"{where}: its rules add up to {sum(rules)}, its total is {total}")
    return total


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--reuse", action="store_true", help="judge build/flow as it stands")
    args = ap.parse_args()

    libs = corner_libs()
    if not args.reuse:
        run_flow()
    fig = {}
    for corner in ("slow", "fast"):
        text, where = openroad(corner, libs[corner])
        fig[f"setup_slack_{corner}_ns"], fig[f"hold_slack_{corner}_ns"] = slacks(text, where)
    text, where = openroad("typical", libs["typical"])
    fig["antenna_violations"], fig["antenna_pin_violations"] = antennas(text, where)
    fig["cells"], fig["cell_area_um2"], fig["area_um2"] = cells(text, where)
    fig["power_uw"] = power_uw(text, where)
    fig["drc_route_violations"] = route_drc()
    fig["drc_klayout_violations"] = klayout_drc()
    fig["drc_magic_violations"] = magic_drc()
    fig["drc_violations"] = (fig["drc_route_violations"] + fig["drc_klayout_violations"]
                             + fig["drc_magic_violations"])

    order = ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
             "drc_violations", "drc_route_violations", "drc_klayout_violations", "drc_magic_violations",
             "antenna_violations", "antenna_pin_violations", "cells", "cell_area_um2", "area_um2", "power_uw"]
    for k in order:
        v = fig[k]
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.4g}" if k == "power_uw" else f"{k} = {v:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as e:
        sys.exit(f"logic_flow: {e}")
