#!/usr/bin/env python3
"""Quadrature compensation matrix: bits, sign and the best codes against full-scale quadrature"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck_run  # noqa: E402
import qcomp_measure  # noqa: E402
from wrdata import RecordError  # noqa: E402

DECK = deck_run.ROOT / "benches" / "qcomp.sp"
CASE_LISTS = ("names", "quads", "enables", "polarities", "codes")


def prepare(text, header, netlist, cases=None):
    """The bench deck with the corner's header and netlist in place of its own cell includes.
    cases, a list of (name, quad, enable, polarity, code), replaces the deck's own case lists."""
    title, body = text.split("\n", 1)
    body, cells = re.subn(r"(?m)^\.include \.\./build/netlist/\S+\n", "", body)
    body, sensors = re.subn(r"(?m)^\.include sensor\.spice$", f'.include "{DECK.parent / "sensor.spice"}"', body)
    if cells == 0 or sensors != 1:
        raise deck_run.RunError(f"{DECK.name}: expected its cell includes and one sensor include")
    body = re.sub(r'(?m)^\.include (\w[\w.]*)$', lambda match: f'.include "{DECK.parent / match[1]}"', body)
    if cases is not None:
        for index, key in enumerate(CASE_LISTS):
            values = " ".join(str(case[index]) for case in cases)
            body, count = re.subn(rf"(?m)^set {key} = \(.*\)$", f"set {key} = ( {values} )", body)
            if count != 1:
                raise deck_run.RunError(f"{DECK.name}: expected one 'set {key} = ( ... )' line")
    return f'{title}\n{header}\n.include "{netlist}"\n{body}'


def simulate(text, folder):
    """Run one deck in folder and return the CPU seconds that ngspice reports."""
    print(f"qcomp_run: running {folder / 'run.sp'}", file=sys.stderr)
    log = deck_run.run_ngspice(folder, text)
    times = [float(value) for value in re.findall(r"Total analysis time \(seconds\) = (\S+)", log)]
    if not times:
        raise deck_run.RunError(f"{folder / 'run.log'} reports no analysis time")
    return sum(times)


def main():
    try:
        folder, header, netlist = deck_run.environment()
        text = DECK.read_text()

        # Full scale, each bit and the sign
        seconds = simulate(prepare(text, header, netlist), folder / "matrix")
        found = qcomp_measure.read_cases(folder / "matrix", qcomp_measure.FIRST_CASES)
        figures = qcomp_measure.matrix_figures(found)

        # Best code of each sign, qc_sign high against positive quadrature
        best = [("best_pos", 300, 1, 1, figures["code_pos"]), ("best_neg", -300, 1, 0, figures["code_neg"])]
        seconds += simulate(prepare(text, header, netlist, best), folder / "best")
        found.update(qcomp_measure.read_cases(folder / "best", qcomp_measure.BEST_CASES))
        figures.update(qcomp_measure.best_figures(found, figures["full_scale_fc"]))
    except (OSError, deck_run.RunError, RecordError, qcomp_measure.MeasureError) as error:
        print(f"qcomp_run: {error}", file=sys.stderr)
        return 1
    print(f"qcomp_run: {seconds:.1f} CPU seconds of analysis in {len(found)} transients", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
