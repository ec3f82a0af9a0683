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
# Frame clocks at which the crosstalk runs reverse each input and change it back
CROSSTALK_RATE_CHANGES = (26, 122)
CROSSTALK_QUAD_CHANGES = (74, 170)


def crosstalk_jobs():
    """Both inputs at full scale at each end of the clock phase tolerance."""
    jobs = {}
    for sign, label in ((1, "plus"), (-1, "minus")):
        jobs[f"both_{label}{PHASE_TOLERANCE}"] = (BENCHES / "crosstalk.sp", {"rate_angle": RATE_ANGLE + sign * PHASE_TOLERANCE})
    return jobs


def main():
    try:
        folder, header, netlist = deck_run.environment()
        untrimmed, wanted, code = deck_run.trimmed_code(header, netlist, folder)
        print(f"channel_run: code {code}, the trim law asked for {wanted:.2f} at an untrimmed error of {untrimmed:.3g}%",
              file=sys.stderr, flush=True)

        # Decks at the code, with a gain run at the trim point unless the corner is there already
        jobs = {"channel": (BENCHES / "channel.sp", {})}
        jobs.update(crosstalk_jobs())
        at_trim_point = deck_run.header_point(header) == deck_run.TRIM_POINT
        if not at_trim_point:
            jobs["trim_check"] = (BENCHES / "gain_point.sp", {}, deck_run.header_at(header, *deck_run.TRIM_POINT))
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

        # Gain error at the trim point and the chosen code
        if at_trim_point:
            figures["trim_point_error_pct"] = figures["rate_gain_error_pct"]
        else:
            check = channel_measure.gain_figures(channel_measure.updates(records["trim_check"]), channel_measure.FULL_SCALE_DPS)
            figures["trim_point_error_pct"] = check["gain_error_pct"]

        # Worst crosstalk of the nominal phase and both ends
        cases = {"nominal": figures["crosstalk_nominal_pct"]}
        for name in crosstalk_jobs():
            case = channel_measure.folded_crosstalk_figures(channel_measure.updates(records[name]),
                                                            CROSSTALK_RATE_CHANGES, CROSSTALK_QUAD_CHANGES)
            figures[f"{name}_rate_swing_v"] = case["rate_swing_v"]
            figures[f"{name}_quad_swing_v"] = case["quad_swing_v"]
            for leak in ("rate_into_quad", "quad_into_rate"):
                figures[f"{name}_{leak}_pct"] = case[f"{leak}_pct"]
                cases[f"{name} {leak}"] = case[f"{leak}_pct"]
        worst = channel_measure.worst(cases)
        print(f"channel_run: worst crosstalk in the case {worst}", file=sys.stderr)
        figures["crosstalk_pct"] = cases[worst]
    except (OSError, deck_run.RunError, channel_measure.RecordError) as error:
        print(f"channel_run: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed_error_pct = {untrimmed:.4g}")
    print(f"code = {code}")
    print(f"code_wanted = {wanted:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
