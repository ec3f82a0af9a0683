"""Tests of the power-up states for registers without reset"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import power_up  # noqa: E402

NETLIST = """module sequencer (clk, rst_n, cm1);
  input clk;
  input rst_n;
  output cm1;
  wire _212_;
  sg13g2_tiehi _444_ (
    .L_HI(_212_)
  );
  sg13g2_dfrbpq_1 \\cm_toggle$_DFFE_PN_  (
    .CLK(clk),
    .D(_031_),
    .Q(cm_toggle),
    .RESET_B(_212_)
  );
  sg13g2_dfrbpq_1 \\count[0]$_DFF_PN0_  (
    .CLK(clk),
    .D(\\count_next[0] ),
    .Q(\\count[0] ),
    .RESET_B(released)
  );
  sg13g2_dfrbpq_1 late_reg (
    .CLK(_024_),
    .D(cm_toggle),
    .Q(cm_toggle_late),
    .RESET_B(1'b1)
  );
  sg13g2_inv_1 _101_ (.A(clk), .Y(_024_));
endmodule
"""


def write(tmp_path, text):
    path = tmp_path / "netlist.v"
    path.write_text(text)
    return str(path)


def test_finds_exactly_the_tied_registers(tmp_path):
    print("test: registers tied by a tie cell or a constant are found, the reset one is not")
    found = power_up.registers_without_reset(write(tmp_path, NETLIST))
    assert found == [("\\cm_toggle$_DFFE_PN_", "cm_toggle"), ("late_reg", "cm_toggle_late")]


def test_task_forces_each_register(tmp_path):
    print("test: the task forces and releases each register by its own state bit")
    output = tmp_path / "power_up.svh"
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "power_up.py"), write(tmp_path, NETLIST), str(output)],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0
    text = output.read_text()
    assert "localparam int PowerUpRegisters = 2;" in text
    assert "if (state[0]) force dut.\\cm_toggle$_DFFE_PN_ .delayed_D = 1'b1;" in text
    assert "if (state[1]) force dut.late_reg.delayed_D = 1'b1;" in text
    assert text.count("release ") == 4
    assert "count[0]" not in text


def test_no_register_without_reset_fails(tmp_path):
    print("test: a netlist in which every register has a reset fails")
    netlist = NETLIST.replace(".RESET_B(_212_)", ".RESET_B(released)").replace(".RESET_B(1'b1)", ".RESET_B(released)")
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "power_up.py"), write(tmp_path, netlist),
                             str(tmp_path / "out.svh")], capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert not (tmp_path / "out.svh").exists()


def test_flip_flop_without_output_fails(tmp_path):
    print("test: a garbled flip-flop fails")
    with pytest.raises(power_up.NetlistError):
        power_up.registers_without_reset(write(tmp_path, NETLIST.replace(".Q(cm_toggle_late),", "")))


def test_empty_and_missing_netlists_fail(tmp_path):
    print("test: an empty or missing netlist fails")
    with pytest.raises(power_up.NetlistError):
        power_up.registers_without_reset(write(tmp_path, "module sequencer;\nendmodule\n"))
    with pytest.raises(power_up.NetlistError):
        power_up.registers_without_reset(str(tmp_path / "absent.v"))
