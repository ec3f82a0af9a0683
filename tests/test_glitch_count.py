"""Tests of the glitch count of the sequencer's glitch test"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RELEASES = 160

POWER_UP = """localparam int PowerUpRegisters = 1;
string power_up_names [PowerUpRegisters] = '{"none"};
task power_up(input logic [PowerUpRegisters-1:0] state);
endtask
"""

SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "sequencer")
 (TIMESCALE 1ns)
)
"""


def run(tmp_path, defines):
    (tmp_path / "power_up.svh").write_text(POWER_UP)
    (tmp_path / "stub.sdf").write_text(SDF)
    compiled = tmp_path / "glitch.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", *defines, "-I", str(tmp_path), "-o", str(compiled),
                    str(ROOT / "tb" / "sequencer_glitch_tb.sv"), str(ROOT / "tests" / "cases" / "glitch_stub.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled), f"+sdf={tmp_path / 'stub.sdf'}"],
                            capture_output=True, text=True, check=False)
    counts = dict(re.findall(r"^(glitch_\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return result, {name: int(value) for name, value in counts.items()}


@pytest.mark.parametrize("clocks, pulses", [(0.2, RELEASES), (0.3, 0), (0.001, RELEASES)])
def test_short_pulses_counted_once_per_release(tmp_path, clocks, pulses):
    print(f"test: a pulse of {clocks} clocks after each release gives {pulses} glitches")
    result, counts = run(tmp_path, [f"-DPULSE_CLOCKS={clocks}"])
    assert result.returncode == 0, result.stdout
    assert f"{RELEASES} releases" in result.stdout
    assert counts == {"glitch_pulses": pulses, "glitch_unknowns": 0}


def test_unknowns_counted(tmp_path):
    print("test: an unknown level after each release is counted")
    result, counts = run(tmp_path, ["-DUNKNOWN"])
    assert result.returncode == 0, result.stdout
    assert counts["glitch_unknowns"] == RELEASES


def test_missing_delays_fail(tmp_path):
    print("test: a run without a delay file fails")
    (tmp_path / "power_up.svh").write_text(POWER_UP)
    compiled = tmp_path / "glitch.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-DPULSE_CLOCKS=0.3", "-I", str(tmp_path), "-o", str(compiled),
                    str(ROOT / "tb" / "sequencer_glitch_tb.sv"), str(ROOT / "tests" / "cases" / "glitch_stub.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=False)
    assert "glitch_pulses" not in result.stdout
    assert result.returncode != 0
    assert "no +sdf" in result.stdout
