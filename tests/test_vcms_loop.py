"""The vcm_s buffer's loop bench breaks the loop on a copy of lt_bias that it makes from
signoff's netlist: a netlist it cannot split must stop it with a clear error, never give a
copy that is another circuit."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lt_bench  # noqa: E402
import vcms_loop  # noqa: E402

PAIR = """.subckt lt_bias VDD VSS vbp vbn vcm vcm_s
XMT tail vbp VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1
XMI1 da vcm tail VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=128 nf=4
XMI2 vcm_s vcm_s tail VDD sky130_fd_pr__pfet_01v8_lvt l=4
+ w=128 nf=4
XML1 da da VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=10
XML2 vcm_s da VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=10
XCS vcm_s VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
.ends
"""


def test_split_moves_only_the_feedback_gate():
    text = vcms_loop.split_copy("* cells\n" + PAIR)
    lines = text.splitlines()
    assert lines[0] == ".subckt lt_bias_split VDD VSS vbp vbn vcm vcm_s vfb"
    mi2 = [line for line in lines if line.startswith("XMI2")]
    assert mi2 == ["XMI2 vcm_s vfb tail VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=128 nf=4"]
    # every other line is the cell's own
    rest = [line for line in lines[1:-1] if not line.startswith("XMI2")]
    assert rest == [line for line in PAIR.replace("\n+", " ").splitlines()[1:-1] if not line.startswith("XMI2")]
    assert lines[-1] == ".ends lt_bias_split"


def test_missing_cell_is_an_error():
    with pytest.raises(lt_bench.BenchError, match="0 definitions of lt_bias"):
        vcms_loop.split_copy("* cells\n.subckt lt_bjt VDD VSS vbp vbe1 vbe2\n.ends\n")


def test_two_gates_on_vcm_s_is_an_error():
    extra = PAIR.replace(".ends", "XMX vcm_s vcm_s VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=1\n.ends")
    with pytest.raises(lt_bench.BenchError, match="2 MOS devices with their gate on vcm_s"):
        vcms_loop.split_copy(extra)


def test_gate_on_vcm_s_with_another_drain_is_an_error():
    wrong = PAIR.replace("XMI2 vcm_s vcm_s tail", "XMI2 nokit vcm_s tail")
    with pytest.raises(lt_bench.BenchError, match="XMI2.*drain on nokit"):
        vcms_loop.split_copy(wrong)


def test_no_port_vcm_s_is_an_error():
    wrong = PAIR.replace("vbn vcm vcm_s\n", "vbn vcm nokit\n", 1)
    with pytest.raises(lt_bench.BenchError, match="no port vcm_s"):
        vcms_loop.split_copy(wrong)


def test_outside_signoff_says_so():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    out = subprocess.run([sys.executable, "benches/vcms_loop.py"], cwd=ROOT, env=env,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert out.returncode != 0 and "SIGNOFF_HEADER is not set" in out.stdout
