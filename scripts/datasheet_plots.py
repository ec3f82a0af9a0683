#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_1p08V_m10C", "ff_1p32V_90C"]
NOISE_TERMS = [("csa_dps", "CSA through window and notch"), ("integrator_dps", "integrator R"),
               ("int_amp_dps", "integrator amplifier sampled"), ("notch_dps", "notch kT/C"),
               ("notch_amp_dps", "notch amplifier, offset storage"), ("notch_transfer_dps", "notch amplifier, transfer"),
               ("reset_dps", "Cint reset kT/C"), ("clamp_dps", "clamp kT/C"), ("frozen_dps", "CSA frozen by clamp")]
LOOPS = [("pm_csa", "CSA"), ("pm_csa_cm", "CSA CM"), ("pm_integrator", "integrator"),
         ("pm_integrator_cm", "integrator CM"), ("pm_notch", "notch"), ("pm_notch_cm", "notch CM")]


class RecordError(Exception):
    pass


def read_values(spec):
    path = Path(spec) / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not rows or "row" not in rows[0]:
        raise RecordError(f"{path}: no rows")
    return rows


def row_figures(rows, name):
    """Every figure of a row, as {place: [figures]}, one figure for each configuration run there."""
    found = {}
    for row in rows:
        if row["row"] == name and row["value"] not in ("", None):
            found.setdefault(row["where"], []).append(float(row["value"]))
    if not found:
        raise RecordError(f"no figures for row {name}")
    return found


def row_values(rows, name):
    """The one figure of a row at each place. A place with more than one figure fails."""
    found = row_figures(rows, name)
    for place, figures in found.items():
        if len(figures) != 1:
            raise RecordError(f"row {name} has {len(figures)} figures at {place}, expected one")
    return {place: figures[0] for place, figures in found.items()}


def least_values(rows, name):
    """The least figure of a row at each place, over every configuration run there."""
    return {place: min(figures) for place, figures in row_figures(rows, name).items()}


def printed(log, names):
    """Figures that a bench printed as 'name = number' in its log."""
    text = Path(log).read_text() if Path(log).exists() else None
    if text is None:
        raise RecordError(f"{log}: missing")
    figures = {}
    for name in names:
        match = re.findall(rf"^{name} = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", text, re.M)
        if not match:
            raise RecordError(f"{log}: {name} not printed")
        figures[name] = float(match[-1])
    return figures


def gain_plot(rows, out):
    values = row_values(rows, "gain")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        for supply, style in (("1.08", "-o"), ("1.32", "--s")):
            points = [(temperature, values.get(f"{corner} temp={temperature} vdd={supply}"))
                      for temperature in (-10, 90)]
            if any(value is None for _, value in points):
                raise RecordError(f"gain at {corner} {supply} V is missing a temperature")
            axes.plot([t for t, _ in points], [v for _, v in points], style, color=colour,
                      label=f"{corner}, {supply} V")
    for limit in (-5, 5):
        axes.axhline(limit, color="grey", lw=0.8)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("gain error after trim (%)")
    axes.set_ylim(-6, 6)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def noise_plot(spec, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    cases = [(corner, range75) for range75 in (0, 1) for corner in CORNERS]
    width = 0.8 / len(NOISE_TERMS)
    for index, (term, label) in enumerate(NOISE_TERMS):
        heights = []
        for corner, range75 in cases:
            log = Path(spec) / "noise" / f"{corner}_range75_{range75}" / "command.log"
            heights.append(printed(log, [term])[term] * 1e3)
        axes.bar([case + (index - len(NOISE_TERMS) / 2 + 0.5) * width for case in range(len(cases))], heights,
                 width, label=label)
    totals = [printed(Path(spec) / "noise" / f"{corner}_range75_{range75}" / "command.log", ["dps"])["dps"] * 1e3
              for corner, range75 in cases]
    axes.plot(range(len(cases)), totals, "k_", ms=18, mew=2, label="total")
    axes.set_xticks(range(len(cases)))
    axes.set_xticklabels([f"{corner.split('_')[0]}\n±{75 if range75 else 300}" for corner, range75 in cases],
                         fontsize=7)
    axes.set_ylim(0, 1.5 * max(totals))
    axes.set_ylabel("input-referred noise (m°/s/√Hz)")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def margin_plot(rows, out, core_rows=None):
    loops = list(LOOPS)
    values = {name: least_values(rows, name) for name, _ in loops}
    if core_rows is not None:
        loops.append(("pm_core", "drawn core"))
        values["pm_core"] = least_values(core_rows, "pm_core")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        heights = []
        for name, _ in loops:
            if corner not in values[name]:
                raise RecordError(f"{name} has no figure at {corner}")
            heights.append(values[name][corner])
        axes.bar([loop + (index - 1) * width for loop in range(len(loops))], heights, width, label=corner)
    axes.axhline(55, color="red", lw=0.8)
    axes.set_xticks(range(len(loops)))
    axes.set_xticklabels([label for _, label in loops], fontsize=7, rotation=30)
    axes.set_ylabel("phase margin (°)")
    axes.legend(fontsize=6)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def read_curve(path):
    """Rate, output and deviation columns of the model's linearity record."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    try:
        curve = [(float(row["rate_dps"]), float(row["rate_v"]), float(row["deviation_pct_fs"])) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise RecordError(f"{path}: not a linearity record") from None
    if len(curve) < 21:
        raise RecordError(f"{path}: {len(curve)} points, fewer than 21")
    return curve


def transfer_plot(spec, out):
    figure, (transfer, deviation) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for corner in CORNERS:
        curve = read_curve(Path(spec) / "linearity" / corner / "linearity.csv")
        rates = [rate for rate, _, _ in curve]
        transfer.plot(rates, [output for _, output, _ in curve], ".-", ms=3, label=corner)
        deviation.plot(rates, [error for _, _, error in curve], ".-", ms=3, label=corner)
    transfer.set_ylabel("ratep − raten (V)")
    transfer.legend(fontsize=6)
    transfer.grid(alpha=0.3)
    deviation.set_xlabel("rate (°/s)")
    deviation.set_ylabel("deviation (% FS)")
    deviation.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: datasheet_plots.py BRACE_RATE_SPEC_DIR OUT_DIR [CSA_CORE_SPEC_DIR]", file=sys.stderr)
        return 2
    spec, out = Path(argv[1]), Path(argv[2])
    try:
        rows = read_values(spec)
        core_rows = read_values(argv[3]) if len(argv) == 4 else None
        out.mkdir(parents=True, exist_ok=True)
        print("datasheet_plots: gain against temperature", file=sys.stderr)
        gain_plot(rows, out / "gain_temperature.png")
        print("datasheet_plots: noise terms", file=sys.stderr)
        noise_plot(spec, out / "noise_terms.png")
        print("datasheet_plots: loop margins", file=sys.stderr)
        margin_plot(rows, out / "loop_margins.png", core_rows)
        print("datasheet_plots: transfer curve and linearity of the model", file=sys.stderr)
        transfer_plot(spec, out / "transfer.png")
    except RecordError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
