import re
import sys
from pathlib import Path

work = Path(sys.argv[1])
seconds = int(sys.argv[2])
reports = work / "reports/ihp-sg13g2/densh_seq/base"
logs = work / "logs/ihp-sg13g2/densh_seq/base"


def last_number(path, pattern):
    found = re.findall(pattern, path.read_text())
    if not found:
        sys.exit(f"no match for {pattern!r} in {path}")
    return float(found[-1])


def drc_items(path):
    text = path.read_text()
    if "</report-database>" not in text:
        sys.exit(f"unfinished drc report {path}")
    return text.count("<item>")


# a missing file or an unmatched line stops the script, so nothing reads as zero
route_text = (reports / "5_route_drc.rpt").read_text()
route = max(route_text.count("violation type"),
            int(last_number(logs / "5_2_route.log", r"Number of violations = (\d+)")))
antenna = int(last_number(logs / "5_2_route.log", r"Found (\d+) net violations"))
block = drc_items(reports / "6_drc_block.lyrdb")
stock = drc_items(reports / "6_drc.lyrdb")

report = work / "report.log"
slack = {}
for kind in ("setup", "hold"):
    for corner in ("slow", "fast"):
        slack[kind, corner] = last_number(report, rf"(?m)^{kind}_slack_{corner}_ns = (\S+)$")
# an unconstrained design reports an infinite slack, and an unread activity file leaves default toggles
for key, value in slack.items():
    if not -62.5 < value < 62.5:
        sys.exit(f"{key} slack of {value} ns: no constrained path")
if re.search(r"unconstrained|unclocked", report.read_text()):
    sys.exit("check_setup found paths without a constraint")
if last_number(report, r"Annotated (\d+) pin activities") < 100:
    sys.exit("switching activity not read")
power = {corner: last_number(report, rf"power_{corner}_uw = ([\d.]+)") for corner in ("typ", "slow", "fast")}
cells = int(last_number(report, r"\n\s*Total\s+(\d+)") - last_number(report, r"Fill cell\s+(\d+)"))
area = last_number(report, r"Design area ([\d.]+) um\^2")

print(f"route_drc = {route}")
print(f"antenna_nets = {antenna}")
print(f"klayout_drc = {block}")
print(f"density_violations = {stock - block}")
print(f"violations = {route + antenna + block}")
for (kind, corner), value in slack.items():
    print(f"{kind}_slack_{corner}_ns = {value:.4f}")
print(f"setup_slack_ns = {min(slack['setup', 'slow'], slack['setup', 'fast']):.4f}")
print(f"hold_slack_ns = {min(slack['hold', 'slow'], slack['hold', 'fast']):.4f}")
for corner, value in power.items():
    print(f"power_{corner}_uw = {value:.3f}")
print(f"cells = {cells}")
print(f"area_um2 = {area:.1f}")
print(f"flow_seconds = {seconds}")
