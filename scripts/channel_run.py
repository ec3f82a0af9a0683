#!/usr/bin/env python3
"""Whole channel at the trim code chosen for the corner: gain, crosstalk, outputs after a reset and hold"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_measure  # noqa: E402
import deck_run  # noqa: E402

BENCHES = deck_run.ROOT / "benches"
# Rate charge peak after a rising clk edge, and its tolerance, in degrees of drive
RATE_ANGLE = 57.1
PHASE_TOLERANCE = 2
CROSSTALK_REVERSE_CLOCK = 74


def crosstalk_jobs():
    """One full-scale input at each end of the clock phase tolerance."""
    jobs = {}
    for driven in ("rate", "quad"):
        for sign, label in ((1, "plus"), (-1, "minus")):
            params = {"rate_dps": 300 if driven == "rate" else 0, "quad_dps": 300 if driven == "quad" else 0,
                      "rate_angle": RATE_ANGLE + sign * PHASE_TOLERANCE}
            jobs[f"{driven}_{label}{PHASE_TOLERANCE}"] = (BENCHES / "crosstalk.sp", params)
    return jobs


def main():
    try:
        folder, header, netlist = deck_run.environment()
        untrimmed, wanted, code = deck_run.trimmed_code(header, netlist, folder)
        jobs = {"channel": (BENCHES / "channel.sp", {})}
        jobs.update(crosstalk_jobs())
        records = deck_run.simulate_together(jobs, header, netlist, folder, code)

        found = channel_measure.updates(records["channel"])
        for kind, clock, value in found:
            print(f"  {kind} output flagged at frame clock {clock}: {value * 1e3:.2f} mV", file=sys.stderr)
        figures = channel_measure.channel_figures(found, channel_measure.REVERSE_CLOCK)
        figures["crosstalk_nominal_pct"] = figures.pop("crosstalk_pct")
        changes = {f"{kind} update at frame clock {clock}": change
                   for kind, clock, change in channel_measure.hold_changes(records["channel"])}
        worst_hold = channel_measure.worst(changes)
        print(f"channel_run: largest change of a held output after the {worst_hold}", file=sys.stderr)
        figures["hold_change_mv"] = 1e3 * changes[worst_hold]

        cases = {"nominal": figures["crosstalk_nominal_pct"]}
        for name in crosstalk_jobs():
            driven = name.split("_")[0]
            case = channel_measure.crosstalk_figures(channel_measure.updates(records[name]), CROSSTALK_REVERSE_CLOCK, driven)
            figures[f"{name}_swing_v"] = case["swing_v"]
            figures[f"{name}_crosstalk_pct"] = case["crosstalk_pct"]
            cases[name] = case["crosstalk_pct"]
        worst = channel_measure.worst(cases)
        print(f"channel_run: worst crosstalk in the case {worst}", file=sys.stderr)
        figures["crosstalk_pct"] = cases[worst]
    except (OSError, deck_run.RunError, channel_measure.RecordError) as error:
        print(f"channel_run: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_error_pct = {untrimmed:.4g}")
    print(f"code = {code}")
    print(f"code_wanted = {wanted:.3g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
