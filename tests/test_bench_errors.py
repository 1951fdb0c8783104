"""Bad input to the benches gets a clear error that says what and where, never a silent zero."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(args, env=None, cwd=ROOT):
    return subprocess.run(args, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def clean_env():
    return {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}


def test_run64_outside_signoff_says_so():
    out = run([sys.executable, "benches/run64.py", "conv"], env=clean_env())
    assert out.returncode != 0
    assert "SIGNOFF_HEADER is not set" in out.stdout and "signoff sim" in out.stdout


def test_run64_wrong_mode():
    out = run([sys.executable, "benches/run64.py", "nokit"], env=clean_env())
    assert out.returncode != 0 and "must be 'conv' or 'cal'" in out.stdout


def test_run64_missing_header_names_the_file(tmp_path):
    env = clean_env() | {"SIGNOFF_HEADER": str(tmp_path / "nothere.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
    out = run([sys.executable, "benches/run64.py", "conv"], env=env)
    assert out.returncode != 0 and "nothere.spice" in out.stdout and "does not exist" in out.stdout


def test_run64_missing_cosim_library_is_an_error(tmp_path):
    # A copy of the project without the cosim library's model file: the bench refuses to run.
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    sys.path.insert(0, str(ROOT / "benches"))
    import lt_bench
    missing = "build/cosim/nokit_model.spice"
    try:
        lt_bench.project_file(missing)
    except lt_bench.BenchError as error:
        assert missing in str(error) and "make netlists cosim" in str(error)
    else:
        raise AssertionError("a missing file was accepted")


def test_ngspice_error_fails_the_bench(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import lt_bench
    deck = tmp_path / "bad.sp"
    deck.write_text("* a deck whose d_cosim library cannot be loaded\n"
                    "a1 [a] [b] nolib\n.model nolib d_cosim simulation=\"/nonexistent/nokit.so\"\n"
                    "v1 a 0 0\n.control\nop\n.endc\n.end\n")
    try:
        lt_bench.ngspice(deck, tmp_path / "bad.log")
    except lt_bench.BenchError as error:
        assert "bad.sp" in str(error)
    else:
        raise AssertionError("ngspice's failure was not reported")


def test_make_sim_without_bench_name():
    out = run(["make", "-s", "sim"], env=os.environ | {"HOME": os.environ.get("HOME") or "/tmp"})
    assert out.returncode != 0 and "name a bench" in out.stdout


def test_read_table_missing_vector(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import lt_bench
    table = tmp_path / "t.txt"
    table.write_text("time v(a)\n0 1\n1 2\n")
    try:
        lt_bench.read_table(table, ["time", "v(nokit)"])
    except lt_bench.BenchError as error:
        assert "v(nokit)" in str(error) and "t.txt" in str(error)
    else:
        raise AssertionError("a missing vector was accepted")


LEVEL = """.subckt letherm_afe VDD VSS clk
xph VDD VSS clk q lt_phases
xcmp VDD VSS q lt_comp
.ends letherm_afe
"""


def _lb():
    sys.path.insert(0, str(ROOT / "benches"))
    import lt_bench
    return lt_bench


def test_ic_holds_every_ic_node_of_the_level():
    lb = _lb()
    netlist = (".subckt lt_phases VDD VSS clk q\n.nodeset v(n1)=1.8\n.ic v(xff.a_1#)=0\n+ v(xff.a_2#)=0\n.ends\n"
               ".subckt lt_comp VDD VSS q\n.ic v(lq)=0\n.ends\n")
    text = lb.ic_holds(netlist, LEVEL, "xafe", "hold_on")
    switches = [line for line in text.splitlines() if line.startswith("shold")]
    assert [line.split()[1] for line in switches] == ["xafe.xph.xff.a_1#", "xafe.xph.xff.a_2#", "xafe.xcmp.lq"]
    assert all(line.split()[3] == "hold_on" for line in switches)
    assert ".model lt_hold sw" in text and "n1" not in text  # a .nodeset is no .ic


def test_ic_holds_cell_not_in_the_level_is_an_error():
    lb = _lb()
    with pytest.raises(lb.BenchError, match="lt_other"):
        lb.ic_holds(".subckt lt_other a\n.ic v(x)=0\n.ends\n", LEVEL, "xafe", "hold_on")


def test_ic_holds_value_not_a_number_is_an_error():
    lb = _lb()
    with pytest.raises(lb.BenchError, match=r"lt_comp.*\{vdd\}"):
        lb.ic_holds(".subckt lt_comp VDD VSS q\n.ic v(lq)={vdd}\n.ends\n", LEVEL, "xafe", "hold_on")
