import re
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "flow" / "figures.py"
BASE = "ihp-sg13g2/densh_seq/base"

SLACKS = {"setup_slow": 17.879, "setup_fast": 18.390, "hold_slow": 0.479, "hold_fast": 0.195}


def database(items):
    return "<report-database>\n<items>\n" + "<item><category>x</category></item>\n" * items + "</items>\n</report-database>\n"


def lay_out(work, slacks=SLACKS, route_types=2, antenna=1, block_items=3, stock_items=16, annotated=350,
            unfinished=False):
    reports = work / "reports" / BASE
    logs = work / "logs" / BASE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n  bbox\n" * route_types)
    (logs / "5_2_route.log").write_text(f"[INFO DRT] Number of violations = {route_types}.\n"
                                        f"[INFO ANT] Found {antenna} net violations.\n")
    block = database(block_items)
    if unfinished:
        block = block.replace("</report-database>\n", "")
    (reports / "6_drc_block.lyrdb").write_text(block)
    (reports / "6_drc.lyrdb").write_text(database(stock_items))
    lines = [f"{kind}_slack_{corner}_ns = {value}" for (key, value) in slacks.items()
             for kind, corner in [key.split("_")]]
    lines += [f"Annotated {annotated} pin activities.",
              "power_typ_uw = 24.700", "power_slow_uw = 20.000", "power_fast_uw = 30.300",
              "Cell type report:", "  Fill cell     20", "  Total        120",
              "Design area 1744 um^2 29% utilization."]
    (work / "report.log").write_text("\n".join(lines) + "\n")


def run(work):
    done = subprocess.run([sys.executable, str(SCRIPT), str(work), "95"], capture_output=True, text=True, timeout=60)
    found = dict(re.findall(r"(?m)^([a-z_0-9]+) = (\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in found.items()}


def test_known_answer(tmp_path):
    lay_out(tmp_path)
    code, found = run(tmp_path)
    assert code == 0
    assert found["violations"] == 2 + 1 + 3
    assert found["density_violations"] == 13
    assert found["setup_slack_ns"] == pytest.approx(17.879)
    assert found["hold_slack_ns"] == pytest.approx(0.195)
    assert found["cells"] == 100
    assert found["power_typ_uw"] == pytest.approx(24.7)


@pytest.mark.parametrize("slow, fast", [(0.479, 0.195), (0.195, 0.479)])
def test_worst_hold_in_both_orders(tmp_path, slow, fast):
    lay_out(tmp_path, slacks={**SLACKS, "hold_slow": slow, "hold_fast": fast})
    code, found = run(tmp_path)
    assert code == 0
    assert found["hold_slack_ns"] == pytest.approx(0.195)


@pytest.mark.parametrize("slow, fast", [(-1.5, 3.0), (3.0, -1.5)])
def test_worst_setup_in_both_orders_keeps_its_sign(tmp_path, slow, fast):
    lay_out(tmp_path, slacks={**SLACKS, "setup_slow": slow, "setup_fast": fast})
    code, found = run(tmp_path)
    assert code == 0
    assert found["setup_slack_ns"] == pytest.approx(-1.5)


def test_missing_report_fails(tmp_path):
    lay_out(tmp_path)
    (tmp_path / "reports" / BASE / "6_drc_block.lyrdb").unlink()
    code, found = run(tmp_path)
    assert code != 0
    assert "violations" not in found


def test_unfinished_drc_report_fails(tmp_path):
    lay_out(tmp_path, unfinished=True)
    code, found = run(tmp_path)
    assert code != 0
    assert "violations" not in found


def test_unconstrained_slack_fails(tmp_path):
    lay_out(tmp_path, slacks={**SLACKS, "setup_fast": 1e30})
    code, _ = run(tmp_path)
    assert code != 0


def test_unread_activity_fails(tmp_path):
    lay_out(tmp_path, annotated=0)
    code, _ = run(tmp_path)
    assert code != 0


@pytest.mark.parametrize("garbled", ["nan", "12.3.4", "n/a"])
def test_garbled_slack_fails(tmp_path, garbled):
    lay_out(tmp_path, slacks={**SLACKS, "hold_fast": garbled})
    code, found = run(tmp_path)
    assert code != 0
    assert "hold_slack_ns" not in found
