"""Block runs that set the channel model's parameters, and the model run in Icarus"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_measure  # noqa: E402
import deck_run  # noqa: E402

ROOT = deck_run.ROOT
BENCHES = ROOT / "benches"
STEPS = 9
FULL_SCALE_DPS = 300.0
MODEL_SOURCES = [ROOT / "rtl" / "sequencer.sv", *sorted((ROOT / "rtl" / "model").glob("*.sv")),
                 ROOT / "tb" / "model_sweep_tb.sv"]


class ModelError(Exception):
    pass


def prepare_block(deck, header, netlist, params=None):
    """A block deck with the corner's header and netlist in place of its own models and cell includes."""
    title, body = deck.read_text().split("\n", 1)
    body, cells = re.subn(r"(?m)^\.include \.\./build/netlist/\S+\n", "", body)
    if cells == 0:
        raise ModelError(f"{deck.name}: expected its cell includes")
    body = re.sub(r"(?m)^\.lib .*\n", "", body)
    body = re.sub(r"(?m)^\.param vdd=\S+\n", "", body)
    for name, value in (params or {}).items():
        body, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", body)
        if count != 1:
            raise ModelError(f"{deck.name}: expected one .param {name} line")
    body = re.sub(r'(?m)^\.include (\w[\w.]*)$', lambda match: f'.include "{deck.parent / match[1]}"', body)
    body = body.replace("$ROOT", str(ROOT))
    return f'{title}\n{header}\n.include "{netlist}"\n{body}'


def run_block(deck, folder, header, netlist, params=None):
    """Run one block deck in its own folder and return its log; any error fails."""
    print(f"model_blocks: {deck.name}", file=sys.stderr)
    return deck_run.run_ngspice(folder / deck.stem, prepare_block(deck, header, netlist, params), sequencer=False)


def cpu_seconds(log):
    """CPU seconds of the ngspice process that wrote a log."""
    try:
        return deck_run.cpu_seconds(log)
    except deck_run.RunError as error:
        raise ModelError(str(error)) from None


def charge_steps(log, name):
    """The (charge, output) pairs that a step deck printed under a name."""
    return [(deck_run.stated(log, f"{name}_q{step}"), deck_run.stated(log, f"{name}_v{step}")) for step in range(STEPS)]


def polynomial_fit(xs, ys, degree):
    """Least-squares coefficients c0..c_degree of y = sum c_k x^k."""
    if len(xs) != len(ys) or len(xs) <= degree:
        raise ModelError(f"{len(xs)} points cannot fit degree {degree}")
    scale = max(abs(x) for x in xs)
    if scale == 0:
        raise ModelError("every point has x = 0")
    # Fit on x / scale to keep the normal equations well conditioned
    units = [x / scale for x in xs]
    matrix = [[sum(u ** (i + k) for u in units) for k in range(degree + 1)] for i in range(degree + 1)]
    vector = [sum(y * u ** i for u, y in zip(units, ys)) for i in range(degree + 1)]
    solution = channel_measure.solve(matrix, vector)
    if solution is None:
        raise ModelError("the fit is singular")
    return [c / scale ** k for k, c in enumerate(solution)]


def swing_fit(steps):
    """Small-signal slope and the square and cube terms of an output against charge.

    With v = slope q, the output is v (1 + square v + cube v^2) plus an offset.
    """
    charges, outputs = [q for q, _ in steps], [v for _, v in steps]
    offset, slope, second, third = polynomial_fit(charges, outputs, 3)
    if slope <= 0:
        raise ModelError(f"the output falls with charge (slope {slope:.3g} V/C)")
    return {"slope": slope, "square": second / slope ** 2, "cube": third / slope ** 3, "offset": offset}


def run_blocks(folder, header, netlist, code):
    """Model parameters at the corner from the CSA, integrator, resistor line and notch block runs,
    and the CPU seconds of the block transients."""
    params, seconds = {}, 0.0

    # CSA charge gain and its curvature, with the input common mode that sets the sensor charge
    log = run_block(BENCHES / "model_csa.sp", folder, header, netlist)
    seconds += cpu_seconds(log)
    fit = swing_fit(charge_steps(log, "csa"))
    params["input_cm"] = deck_run.stated(log, "input_cm")
    params["csa_v_per_fc"] = fit["slope"] * 1e-15
    params["csa_square"] = fit["square"]
    params["csa_cube"] = fit["cube"]

    # Cint of each range and its curvature; the charge goes into one summing node and out of the other
    log = run_block(BENCHES / "model_integrator.sp", folder, header, netlist, {"trim_code": code})
    seconds += cpu_seconds(log)
    for suffix in ("300", "75"):
        fit = swing_fit(charge_steps(log, f"int{suffix}"))
        params[f"cint_{suffix}"] = 2 / fit["slope"]
        params[f"int_square_{suffix}"] = fit["square"]
        params[f"int_cube_{suffix}"] = fit["cube"]

    # Resistor line and Ccds at the code, from DC and small-signal runs
    _, log = deck_run.run_deck(BENCHES / "trim_line.sp", "trim_line", header, netlist, folder, code)
    resistance, ccds = deck_run.stated(log, "line_r"), deck_run.stated(log, "ccds")
    params["r_mid"] = resistance / (1 + deck_run.TRIM_STEP * (code - deck_run.CODE_MIDDLE))
    params["ccds"] = ccds

    # Capacitance that the line and the clamp put on the far plate, from the divider with Ccds
    log = run_block(BENCHES / "model_far_plate.sp", folder, header, netlist, {"trim_code": code})
    params["far_cap"] = deck_run.stated(log, "far_over_ccds") * ccds

    # Notch gain, the worse of its + and - updates
    log = run_block(BENCHES / "notch_block.sp", folder, header, netlist)
    seconds += cpu_seconds(log)
    params["notch_gain"] = 1 + deck_run.stated(log, "gain_err_pct") / 100

    return params, seconds


def simulate_model(folder, params, points, code=deck_run.DEFAULT_CODE, range75=0):
    """Run the model at each (rate, quadrature) point and return the (rate, quad, rate_v, quad_v) rows."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "points.txt").write_text("".join(f"{rate:.6g} {quad:.6g}\n" for rate, quad in points))
    parameters = folder / "parameters.svh"
    parameters.write_text("".join(f"defparam dut.{name} = {value:.10g};\n" for name, value in params.items()))
    overrides = [f'-DMODEL_PARAMETERS="{parameters}"']
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "model.vvp"), *overrides,
                                  *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise ModelError(f"iverilog failed; see {folder / 'compile.log'}")
    print(f"model_blocks: model in Icarus at {len(points)} points", file=sys.stderr)
    run = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+points={folder / 'points.txt'}",
                          f"+trim={code}", f"+range75={range75}"], capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ModelError(f"the model run failed; see {folder / 'model.log'}")
    return read_points(run.stdout, len(points))


def read_points(text, expected):
    """The points that the sweep bench printed, checked against the count it states."""
    rows = []
    for line in text.splitlines():
        if line.startswith("point "):
            words = line.split()[1:]
            if len(words) != 4:
                raise ModelError(f"a point line holds {len(words)} values: {line}")
            try:
                rows.append(tuple(float(word) for word in words))
            except ValueError:
                raise ModelError(f"a point line is not numbers: {line}") from None
    stated = re.findall(r"(?m)^points = (\d+)$", text)
    if len(stated) != 1 or int(stated[0]) != len(rows) or len(rows) != expected:
        raise ModelError(f"the model printed {len(rows)} points for {expected} asked")
    return rows
