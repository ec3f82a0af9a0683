"""Tests of the sequencer flow figures"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402


def timing_log(corner, setup, hold, slew=0, cap=0, fanout=0, setup_lines=()):
    lines = [
        "[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 19 layers, 70 vias",
        f"sta: corner {corner}",
        "check_setup begin",
        *setup_lines,
        "check_setup end",
        "Design area 5000 u^2 30% utilization.",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        f"max slew violation count {slew}",
        f"max cap violation count {cap}",
        f"max fanout violation count {fanout}",
    ]
    if corner == "slow":
        lines += ["[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0001] Found 0 pin violations."]
    return "\n".join(lines) + "\n"


def route_log(counts, complete=True):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for iteration, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {iteration}th optimization iteration.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    if complete:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


NETLIST = """module sequencer (clk, rst_n);
  input clk;
  input rst_n;
  sg13g2_buf_4 clkbuf_0_clk (
    .A(clk),
    .X(clk_buffered)
  );
  sg13g2_dfrbpq_1 \\count[0]$_DFF_PN0_  (
    .CLK(clk_buffered),
    .D(n1),
    .Q(n2),
    .RESET_B(rst_n)
  );
  sg13g2_inv_1 _101_ (.A(n2), .Y(n1));
endmodule
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def run(tmp_path, slow, fast, route, netlist=NETLIST):
    paths = [write(tmp_path, "slow.log", slow), write(tmp_path, "fast.log", fast),
             write(tmp_path, "route.log", route), write(tmp_path, "final.v", netlist)]
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_figures.py"), *paths],
                            capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_setup_from_slow_and_hold_from_fast(tmp_path):
    print("test: setup and hold each come from their own corner")
    code, figures, _ = run(tmp_path, timing_log("slow", 1.25, 0.40), timing_log("fast", 3.5, 0.14), route_log([170, 51, 0]))
    assert code == 0
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(0.14)
    assert figures["violations"] == 0
    assert figures["cells"] == 3


def test_negative_slack_kept(tmp_path):
    print("test: a negative slack keeps its sign")
    code, figures, _ = run(tmp_path, timing_log("slow", -0.031, 0.40), timing_log("fast", 3.5, -0.0022), route_log([0]))
    assert code == 0
    assert figures["setup_slack_ns"] == pytest.approx(-0.031)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0022)


def test_corners_swapped_fail(tmp_path):
    print("test: logs given in the wrong order fail")
    code, _, error = run(tmp_path, timing_log("fast", 1.0, 0.1), timing_log("slow", 2.0, 0.2), route_log([0]))
    assert code == 1
    assert "slow corner" in error


def test_last_router_iteration_counts(tmp_path):
    print("test: the detailed router's last count is taken, not the first or the least")
    code, figures, _ = run(tmp_path, timing_log("slow", 1, 1), timing_log("fast", 1, 1), route_log([0, 12, 3]))
    assert code == 0
    assert figures["route_drc"] == 3
    assert figures["violations"] == 3


@pytest.mark.parametrize("slow, fast", [(2, 0), (0, 2)])
def test_electrical_worst_corner_either_order(tmp_path, slow, fast):
    print(f"test: slew violations {slow} at slow and {fast} at fast give 2")
    code, figures, _ = run(tmp_path, timing_log("slow", 1, 1, slew=slow, fanout=1),
                           timing_log("fast", 1, 1, slew=fast), route_log([0]))
    assert code == 0
    assert figures["electrical_violations"] == 3
    assert figures["violations"] == 3


def test_constraint_warnings_count(tmp_path):
    print("test: check_setup warnings count as violations")
    warning = "Warning: There is 1 unconstrained endpoint."
    code, figures, _ = run(tmp_path, timing_log("slow", 1, 1, setup_lines=[warning]),
                           timing_log("fast", 1, 1), route_log([0]))
    assert code == 0
    assert figures["constraint_issues"] == 1
    assert figures["violations"] == 1


def test_antenna_violations_count(tmp_path):
    print("test: antenna violations count")
    slow = timing_log("slow", 1, 1).replace("Found 0 net violations", "Found 2 net violations")
    code, figures, _ = run(tmp_path, slow, timing_log("fast", 1, 1), route_log([0]))
    assert code == 0
    assert figures["antenna_violations"] == 2
    assert figures["violations"] == 2


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack max 1.0\n", ""),
    lambda text: text.replace("worst slack max 1.0", "worst slack max nan"),
    lambda text: text.replace("worst slack max 1.0", "worst slack max 1.0\nworst slack max 2.0"),
    lambda text: text.replace("max cap violation count 0", "max cap violation count"),
    lambda text: text.replace("check_setup end\n", ""),
    lambda text: text.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    lambda text: "",
])
def test_garbled_timing_log_fails(tmp_path, garble):
    print("test: a garbled slow timing log fails")
    slow = garble(timing_log("slow", 1.0, 1.0))
    code, figures, error = run(tmp_path, slow, timing_log("fast", 1.0, 1.0), route_log([0]))
    assert code == 1
    assert figures == {}
    assert "flow_figures:" in error


def test_unfinished_route_fails(tmp_path):
    print("test: routing that did not complete fails")
    code, _, _ = run(tmp_path, timing_log("slow", 1, 1), timing_log("fast", 1, 1), route_log([5, 0], complete=False))
    assert code == 1


def test_route_without_counts_fails(tmp_path):
    print("test: a routing log without counts fails")
    code, _, _ = run(tmp_path, timing_log("slow", 1, 1), timing_log("fast", 1, 1), route_log([]))
    assert code == 1


def test_empty_netlist_fails(tmp_path):
    print("test: a netlist without cells fails")
    code, _, _ = run(tmp_path, timing_log("slow", 1, 1), timing_log("fast", 1, 1), route_log([0]),
                     netlist="module sequencer (clk);\nendmodule\n")
    assert code == 1


def test_missing_log_fails(tmp_path):
    print("test: a missing log fails")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_figures(str(tmp_path / "absent.log"), "slow")
