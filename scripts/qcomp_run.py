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
CLOCK = qcomp_measure.CLOCK
PINS = ("qc_en", "qc_sign", "qc4", "qc3", "qc2", "qc1", "qc0")
# Pins change over 1 us at clock 2.5 of a slot, the quadrature reverses at clock 2 and the calibration
# sign changes at clock 3, all while the CSA is in reset. Pins that changed at clock 1, while the CSA
# still settled from the reset at clock 0.5, stopped runs with a time step too small at ibias.
CHANGE_CLOCK = 2.5
REVERSE_CLOCK = 2
CALIBRATION_CLOCK = 3
EDGE = 0.5e-6


def levels(slot):
    """Pin levels as shares of the supply, and the calibration sign, of one slot."""
    _, _, enable, polarity, code, calibration = slot
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    return [enable, polarity] + bits, calibration


def pwl(values, times):
    """PWL points that hold each value from its change time to the next one's."""
    points = [f"0 {values[0]}"]
    for value, before, moment in zip(values[1:], values, times[1:]):
        if value != before:
            points.append(f"{moment - EDGE:.6e} {before} {moment + EDGE:.6e} {value}")
    return " ".join(points)


def schedule(slots):
    """Deck lines for the static pins, the calibration sign and the quadrature of each slot."""
    quads = [slot[1] for slot in slots]
    reversals = [index for index in range(1, len(slots)) if quads[index] != quads[index - 1]]
    if len(reversals) > 1 or any(abs(quad) != 300 for quad in quads):
        raise deck_run.RunError("the bench sensor takes full-scale quadrature that reverses at most once")
    reverse = slot_time(reversals[0], REVERSE_CLOCK) if reversals else 1
    lines = [f".param quad={quads[0]} quad_flip={reverse:.6e}"]

    # Static pins through 1 kohm
    pins = [levels(slot)[0] for slot in slots]
    changes = [slot_time(index, CHANGE_CLOCK) for index in range(len(slots))]
    for index, pin in enumerate(PINS):
        values = [f"{{vdd*{levels[index]}}}" for levels in pins]
        lines.append(f"v{pin} {pin}_source 0 pwl({pwl(values, changes)})")
        lines.append(f"r{pin} {pin}_source {pin} 1k")

    # Calibration sign
    calibration = [str(levels(slot)[1]) for slot in slots]
    changes = [slot_time(index, CALIBRATION_CLOCK) for index in range(len(slots))]
    lines.append(f"vcal_sign cal_sign 0 pwl({pwl(calibration, changes)})")
    return lines


def slot_time(slot, clock):
    """Time of a clock of a slot, counted from the start of the run."""
    return (qcomp_measure.START_CLOCKS + qcomp_measure.SLOT_CLOCKS * slot + clock) * CLOCK


def prepare(text, header, netlist, slots):
    """The bench deck with the corner's header and netlist in place of its own cell includes, and the
    schedule of slots in place of its default quadrature."""
    title, body = text.split("\n", 1)
    body, cells = re.subn(r"(?m)^\.include \.\./build/netlist/\S+\n", "", body)
    body, sensors = re.subn(r"(?m)^\.include sensor\.spice$", f'.include "{DECK.parent / "sensor.spice"}"', body)
    if cells == 0 or sensors != 1:
        raise deck_run.RunError(f"{DECK.name}: expected its cell includes and one sensor include")
    body = re.sub(r'(?m)^\.include (\w[\w.]*)$', lambda match: f'.include "{DECK.parent / match[1]}"', body)
    lines = schedule(slots)
    body, quads = re.subn(r"(?m)^\.param quad=.*$", lambda _: lines[0], body)
    body, marks = re.subn(r"(?m)^(\* Case schedule.*\n(?:\*.*\n)*)", lambda match: match[1] + "\n".join(lines[1:]) + "\n", body)
    body, counts = re.subn(r"(?m)^let slots = \d+$", f"let slots = {len(slots)}", body)
    if (quads, marks, counts) != (1, 1, 1):
        raise deck_run.RunError(f"{DECK.name}: expected one '.param quad=', one '* Case schedule' and one 'let slots ='")
    body = body.replace("$ROOT", str(deck_run.ROOT))
    return f'{title}\n{header}\n.include "{netlist}"\n{body}'


def cpu_seconds(log, path):
    """CPU seconds that the deck's ngspice process printed at the end of its control block."""
    seconds = re.findall(r"(?m)^ngspice CPU seconds: (\S+)$", log)
    if len(seconds) != 1:
        raise deck_run.RunError(f"{path} reports no CPU time")
    return float(seconds[0])


def simulate(text, folder):
    """Run one deck in folder and return the CPU seconds of its ngspice processes.
    A run that stops with a time step too small runs once more with the step capped at 0.1 us,
    in a folder of its own, because the unit plates switching between slots sometimes stop it."""
    print(f"qcomp_run: running {folder / 'run.sp'}", file=sys.stderr)
    try:
        return cpu_seconds(deck_run.run_ngspice(folder, text), folder / "run.log")
    except deck_run.RunError:
        log = (folder / "run.log").read_text() if (folder / "run.log").exists() else ""
        if "timestep too small" not in log.lower():
            raise
    seconds = cpu_seconds(log, folder / "run.log")
    capped, count = re.subn(r"(?m)^tran 0\.5u \$&t_stop$", "tran 0.5u $&t_stop 0 0.1u", text)
    if count != 1:
        raise deck_run.RunError(f"{DECK.name}: expected one 'tran 0.5u $&t_stop' line")
    retry = folder / "capped"
    print(f"qcomp_run: {folder / 'run.sp'} stopped with a time step too small; running {retry / 'run.sp'} "
          f"with the step capped at 0.1 us", file=sys.stderr)
    seconds += cpu_seconds(deck_run.run_ngspice(retry, capped), retry / "run.log")
    (folder / "qcomp.dat").unlink(missing_ok=True)
    (retry / "qcomp.dat").rename(folder / "qcomp.dat")
    return seconds


def main():
    try:
        folder, header, netlist = deck_run.environment()
        text = DECK.read_text()

        # Each bit, the unit, the calibration and the matrix off, one slot a case
        seconds = simulate(prepare(text, header, netlist, qcomp_measure.MATRIX_SLOTS), folder / "matrix")
        raw = qcomp_measure.read_record(folder / "matrix" / "qcomp.dat", [slot[0] for slot in qcomp_measure.MATRIX_SLOTS])
        scale = qcomp_measure.calibration(raw)
        figures = {"feedback_pf": qcomp_measure.FEEDBACK * 1e12 * scale}
        figures.update(qcomp_measure.matrix_figures(qcomp_measure.scaled(raw, scale)))

        # Best code of each sign, qc_sign high against positive quadrature
        best = qcomp_measure.best_slots(figures["code_pos"], figures["code_neg"])
        seconds += simulate(prepare(text, header, netlist, best), folder / "best")
        found = qcomp_measure.read_record(folder / "best" / "qcomp.dat", [slot[0] for slot in best])
        figures.update(qcomp_measure.best_figures(qcomp_measure.scaled(found, scale), figures["full_scale_fc"]))
    except (OSError, deck_run.RunError, RecordError, qcomp_measure.MeasureError) as error:
        print(f"qcomp_run: {error}", file=sys.stderr)
        return 1
    print(f"qcomp_run: {seconds:.1f} CPU seconds in two transients", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
