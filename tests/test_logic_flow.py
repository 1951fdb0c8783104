"""benches/logic_flow.py reads the flow's reports: counts come out right, and a missing
report, a line that does not parse or two reports that disagree end it with an error
that names the file, never a silent zero."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic_flow as lf  # noqa: E402


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A stand-in for build/flow under tmp_path, with the bench's paths pointed at it."""
    logs = tmp_path / "logs"
    reports = tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    monkeypatch.setattr(lf, "ROOT", tmp_path)
    monkeypatch.setattr(lf, "LOGS", logs)
    monkeypatch.setattr(lf, "REPORTS", reports)
    return logs, reports


ROUTE_LOG = "[INFO DRT-0199]   Number of violations = 9.\n...\n[INFO DRT-0199]   Number of violations = {n}.\n"
VIOLATION = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def test_route_drc_counts_the_last_iteration(tree):
    logs, reports = tree
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(n=2))
    (reports / "5_route_drc.rpt").write_text(VIOLATION * 2)
    assert lf.route_drc() == 2


def test_route_drc_clean(tree):
    logs, reports = tree
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(n=0))
    (reports / "5_route_drc.rpt").write_text("")
    assert lf.route_drc() == 0


def test_route_drc_report_and_log_disagree(tree):
    logs, reports = tree
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(n=0))
    (reports / "5_route_drc.rpt").write_text(VIOLATION)
    with pytest.raises(lf.BenchError, match="5_route_drc.rpt lists 1 violations"):
        lf.route_drc()


def test_route_drc_missing_report(tree):
    logs, _ = tree
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(n=0))
    with pytest.raises(lf.BenchError, match="5_route_drc.rpt is missing"):
        lf.route_drc()


def test_route_drc_log_without_count(tree):
    logs, reports = tree
    (logs / "5_2_route.log").write_text("detailed routing stopped\n")
    (reports / "5_route_drc.rpt").write_text("")
    with pytest.raises(lf.BenchError, match="no line 'Number of violations"):
        lf.route_drc()


LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <generator>drc: script='/x/build/flow/sky130hd_drc.lydrc'</generator>
 <categories><category><name>m1.1</name></category></categories>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>'m1.1'</category><cell>letherm_ctrl</cell><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"


def test_klayout_drc_counts_items(tree):
    _, reports = tree
    (reports / "6_drc.lyrdb").write_text(LYRDB.format(items=ITEM * 3))
    assert lf.klayout_drc() == 3


def test_klayout_drc_without_items_element(tree):
    _, reports = tree
    (reports / "6_drc.lyrdb").write_text(LYRDB.replace(" <items>{items}</items>\n", ""))
    with pytest.raises(lf.BenchError, match="the deck did not run"):
        lf.klayout_drc()


def test_klayout_drc_other_deck(tree):
    _, reports = tree
    (reports / "6_drc.lyrdb").write_text(LYRDB.format(items="").replace("sky130hd_drc.lydrc", "sky130hd.lydrc"))
    with pytest.raises(lf.BenchError, match="not the flow's deck"):
        lf.klayout_drc()


def test_klayout_drc_unreadable(tree):
    _, reports = tree
    (reports / "6_drc.lyrdb").write_text("<report-database><items>")
    with pytest.raises(lf.BenchError, match="not a readable report database"):
        lf.klayout_drc()


MAGIC = "design letherm_ctrl style drc(full) gds /x/6_final.gds\n{rules}total {total}\n"


def test_magic_drc_counts(tree):
    _, reports = tree
    rules = "rule: poly overlap of poly contact < 0.08um in one direction (licon.8a) count 60\n"
    (reports / "6_magic_drc.rpt").write_text(MAGIC.format(rules=rules, total=60))
    assert lf.magic_drc() == 60


def test_magic_drc_rules_and_total_disagree(tree):
    _, reports = tree
    rules = "rule: npc.2 count 1\n"
    (reports / "6_magic_drc.rpt").write_text(MAGIC.format(rules=rules, total=0))
    with pytest.raises(lf.BenchError, match="add up to 1, its total is 0"):
        lf.magic_drc()


def test_magic_drc_unparsed_line(tree):
    _, reports = tree
    (reports / "6_magic_drc.rpt").write_text(MAGIC.format(rules="Error: cell not found\n", total=0))
    with pytest.raises(lf.BenchError, match="neither a rule nor the total"):
        lf.magic_drc()


def test_magic_drc_without_total(tree):
    _, reports = tree
    (reports / "6_magic_drc.rpt").write_text("design letherm_ctrl style drc(full) gds /x/6_final.gds\n")
    with pytest.raises(lf.BenchError, match="expected one line of the total, found 0"):
        lf.magic_drc()


def test_slacks():
    assert lf.slacks("worst slack max 294.111\nworst slack min 0.104\n", "x.log") == (294.111, 0.104)


def test_slack_of_no_path_is_an_error():
    with pytest.raises(lf.BenchError, match="setup slack is INF"):
        lf.slacks("worst slack max INF\nworst slack min 0.1\n", "x.log")


def test_slack_twice_is_an_error():
    with pytest.raises(lf.BenchError, match="found 2"):
        lf.slacks("worst slack max 1\nworst slack max 2\nworst slack min 0.1\n", "x.log")


POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Total                5.081178e-06 1.277914e-06 1.990482e-09 6.361083e-06 100.0%
"""


def test_power_in_microwatts():
    assert lf.power_uw(POWER, "x.log") == pytest.approx(6.361083)


def test_power_without_total_line():
    with pytest.raises(lf.BenchError, match="report_power's Total line"):
        lf.power_uw(POWER.splitlines()[0] + "\n" + POWER.splitlines()[1] + "\n", "x.log")


def test_antennas():
    text = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert lf.antennas(text, "x.log") == (2, 3)
    with pytest.raises(lf.BenchError, match="check_antennas' net count"):
        lf.antennas("[INFO ANT-0001] Found 3 pin violations.\n", "x.log")
