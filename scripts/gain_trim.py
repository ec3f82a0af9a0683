#!/usr/bin/env python3
"""Trim code at 27 C and 1.2 V, then the trimmed gain at the corner's supply and temperature"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_CODE = 12
CODE_MIDDLE = 16
TRIM_STEP = 0.02
LAST_CODE = 31
# Gain falls a little slower than 1/R because a shorter R*Ccds droops more
GAIN_EXPONENT = 1.0
CLOCK_PERIOD = 1 / (32 * 5.7e3)

BODY = """
.include "{stdcells}"
.include "{top}"
.include "{sensor}"

* Rate on for the windows behind the first rate output, reversed for the newer window behind the second
.param tclk={{1 / (32 * 5.7k)}} t0={{5 * tclk}} t_reverse={{t0 + 84 * tclk}}

xbench ratep raten quadp quadn drdy rst_n clk pm vdd channel_bench rate_dps=300 t0={{t0}}
+ t_reverse={{t_reverse}} trim_code={code}

.save v(ratep) v(raten) v(quadp) v(quadn) v(drdy) v(clk) v(rst_n)

.control
set num_threads=1
tran 0.2u {stop:.6e}
let rate = v(ratep) - v(raten)
let quad = v(quadp) - v(quadn)
let rst_n = v(rst_n)
let clk = v(clk)
let drdy = v(drdy)
set wr_singlescale
set wr_vecnames
wrdata {record} rst_n clk drdy rate quad
.endc
.end
"""


def code_for(gain_error_pct, code):
    """Trim code that brings the gain measured at code to nominal, by the trim law R = Rmid (1 + 0.02 (code - 16))."""
    ratio = 1 + gain_error_pct / 100
    resistance = (1 + TRIM_STEP * (code - CODE_MIDDLE)) * ratio ** (1 / GAIN_EXPONENT)
    return CODE_MIDDLE + (resistance - 1) / TRIM_STEP


def header_at(text, temperature=None, supply=None):
    """The corner's header, with its temperature and supply replaced where given."""
    if temperature is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature}", text)
        if count != 1:
            raise RuntimeError("the header has no single .temp line")
    if supply is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={supply}", text)
        if count != 1:
            raise RuntimeError("the header has no single .param vdd line")
    return text


def simulate(folder, name, header, netlist, code):
    """Run one gain point and return its figures."""
    top = folder / "brace_rate.spice"
    top.write_text((ROOT / "spice" / "brace_rate.spice").read_text().replace("$ROOT", str(ROOT)))
    record = folder / f"{name}.dat"
    deck = folder / f"{name}.sp"
    body = BODY.format(
        stdcells=Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        top=top, sensor=ROOT / "benches" / "sensor.spice", code=code, stop=130 * CLOCK_PERIOD, record=record.name)
    deck.write_text(f"* Gain at one trim code\n{header}\n.include \"{netlist}\"\n{body}")
    print(f"gain_trim: {name} at code {code}", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small", run.stdout + run.stderr):
        raise RuntimeError(f"ngspice failed on {deck.name}; see {name}.log")
    found = channel_measure.updates(channel_measure.read_record(record))
    return channel_measure.gain_figures(found, 300.0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/gain_trim"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        trim = simulate(folder, "trim_point", header_at(header, 27, 1.2), netlist, DEFAULT_CODE)
        code = round(code_for(trim["gain_error_pct"], DEFAULT_CODE))
        if not 0 <= code <= LAST_CODE:
            raise RuntimeError(f"the gain at 27 C and 1.2 V needs code {code}, beyond the trim range")
        point = simulate(folder, "gain_point", header, netlist, code)
    except (KeyError, OSError, RuntimeError, channel_measure.RecordError) as error:
        print(f"gain_trim: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_error_pct = {trim['gain_error_pct']:.4g}")
    print(f"code = {code}")
    print(f"code_margin = {min(code, LAST_CODE - code)}")
    print(f"error_pct = {point['gain_error_pct']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
