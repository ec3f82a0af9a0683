"""Whole-channel decks run from a sign-off command"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_CODE = 12
CODE_MIDDLE = 16
TRIM_STEP = 0.02
LAST_CODE = 31
# Decks run side by side, never more than the cores this process may use
SIDE_BY_SIDE = min(3, len(os.sched_getaffinity(0)))
# Temperature and supply of the trim
TRIM_POINT = (27, 1.2)
# Gain goes as R to the power of minus these. They were fitted on the drawn core at 27 C and 1.2 V, from
# the trim run's reading at code 12 to the two-output gain at the code then chosen, in channel command
# runs: +36.07% to -1.25% from code 12 to 30 at ff_1p32V_90C, and -23.12% to +0.03% from code 12 to 1 at
# ss_1p08V_m10C. The trim run's reading lies 0.2 to 0.3% above the two-output gain, and the exponents
# take that in. With them ff_1p32V_90C asks for code 29.17, and code 29 reads +0.29% at the trim point.
# A longer R*Ccds droops more, so the gain falls slower than 1/R as R grows.
GAIN_EXPONENT_UP = 0.9709
GAIN_EXPONENT_DOWN = 0.9631



class RunError(Exception):
    pass


def code_for(gain_error_pct, code, exponent=None):
    """Trim code that brings the gain measured at code to nominal, by the trim law R = Rmid (1 + 0.02 (code - 16))
    and a gain that goes as R to the power of minus exponent (by default the measured one for the direction)."""
    ratio = 1 + gain_error_pct / 100
    if ratio <= 0:
        raise RunError(f"a gain {gain_error_pct:.1f}% from nominal has the wrong sign for the trim law")
    if exponent is None:
        exponent = GAIN_EXPONENT_UP if ratio > 1 else GAIN_EXPONENT_DOWN
    resistance = (1 + TRIM_STEP * (code - CODE_MIDDLE)) * ratio ** (1 / exponent)
    return CODE_MIDDLE + (resistance - 1) / TRIM_STEP


def header_at(text, temperature=None, supply=None):
    """The corner's header, with its temperature and supply replaced where given."""
    if temperature is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature}", text)
        if count != 1:
            raise RunError("the header has no single .temp line")
    if supply is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={supply}", text)
        if count != 1:
            raise RunError("the header has no single .param vdd line")
    return text


def prepare(deck, header, netlist, folder, code, params=None):
    """A bench deck with the corner's header and netlist in place of its own includes, at a trim code,
    with each of params replacing the value on the deck's own .param line of that name."""
    top = folder / "brace_rate.spice"
    top.write_text((ROOT / "spice" / "brace_rate.spice").read_text().replace("$ROOT", str(ROOT)))
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    title, text = deck.read_text().split("\n", 1)
    text, cells = re.subn(r"(?m)^\.include \.\./build/netlist/\S+\n", "", text)
    text, tops = re.subn(r"(?m)^\.include \.\./spice/brace_rate\.spice\n", "", text)
    text, codes = re.subn(r"(?m)^\.param trim_code=\S+", f".param trim_code={code}", text)
    if cells == 0 or tops != 1 or codes != 1:
        raise RunError(f"{deck.name}: expected its cell and top includes and one .param trim_code line")
    for name, value in (params or {}).items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value}", text)
        if count != 1:
            raise RunError(f"{deck.name}: expected one .param {name} line")
    text = re.sub(r'(?m)^\.include (\w[\w.]*)$', lambda match: f'.include "{deck.parent / match[1]}"', text)
    text = text.replace("$ROOT", str(ROOT))
    includes = "\n".join(f'.include "{path}"' for path in (netlist, stdcells, top))
    return f"{title}\n{header}\n{includes}\n{text}"


def stated(log, name):
    """The value that a deck printed as 'name = value'."""
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise RunError(f"the log states {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{name} = {found[0]} is not finite")
    return value


def launch(arguments, cwd):
    """Run a command with stdout and stderr in one stream; return its exit code, output and CPU seconds."""
    with tempfile.TemporaryFile("w+") as output:
        process = subprocess.Popen(arguments, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        return process.returncode, output.read(), usage.ru_utime + usage.ru_stime


def cpu_seconds(log):
    """CPU seconds of the ngspice run whose log this is."""
    found = re.findall(r"(?m)^ngspice CPU seconds: (\S+)\s*$", log)
    if len(found) != 1:
        raise RunError(f"the log gives ngspice's CPU seconds {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise RunError(f"ngspice CPU seconds: {found[0]} is not a number") from None


def run_ngspice(run_folder, text, sequencer=True):
    """Write text as run.sp in run_folder, run ngspice on it and return its log; any error fails.

    The log ends with the run's CPU seconds: the deck's own ngspice_cpu line, or the process's user and
    system time where the deck printed none (a stopped run never reaches its last lines).
    A deck without the sequencer (sequencer=False) may take ngspice's transient operating point.
    """
    run_folder.mkdir(parents=True, exist_ok=True)
    path = run_folder / "run.sp"
    path.write_text(text)
    returncode, log, seconds = launch(["ngspice", "-b", path.name], run_folder)
    if not re.search(r"(?m)^ngspice CPU seconds: ", log):
        log += f"ngspice CPU seconds: {seconds:.2f}\n"
    (run_folder / "run.log").write_text(log)
    if returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", log):
        raise RunError(f"ngspice failed on {path}; see run.log there")
    if sequencer and "Transient op started" in log:
        raise RunError(f"the operating point of {path} fell back to a transient one, which runs the sequencer ahead")
    return log


def run_deck(deck, name, header, netlist, folder, code, params=None):
    """Run a bench deck at a trim code in its own folder and return the folder and the log.

    A run that stops with a time step too small is run once more with xtrtol 1, in a folder of its own,
    and the stopped run's folder is kept. Any other failure, or a second stop, fails.
    """
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    settings = "".join(f", {key}={value}" for key, value in (params or {}).items())
    print(f"deck_run: {name} started from {deck.name} at code {code}{settings}", file=sys.stderr, flush=True)
    try:
        log = run_ngspice(run_folder, prepare(deck, header, netlist, run_folder, code, params))
    except RunError:
        stopped = (run_folder / "run.log").read_text() if (run_folder / "run.log").exists() else ""
        when = re.search(r"Timestep too small; time = ([0-9.eE+-]+)", stopped)
        if when is None:
            raise
        print(f"deck_run: {name} stopped with a time step too small at {when[1]} s after "
              f"{cpu_seconds(stopped):.1f} CPU s; running it again with xtrtol 1", file=sys.stderr, flush=True)
        run_folder = folder / f"{name}_xtrtol1"
        run_folder.mkdir(parents=True, exist_ok=True)
        tight, count = re.subn(r"(?m)^set xtrtol=\S+$", "set xtrtol=1",
                               prepare(deck, header, netlist, run_folder, code, params))
        if count != 1:
            raise
        log = run_ngspice(run_folder, tight)
    print(f"deck_run: {name} done in {cpu_seconds(log):.1f} CPU s", file=sys.stderr, flush=True)
    return run_folder, log


def simulate(deck, name, header, netlist, folder, code, params=None):
    """Run a whole-channel deck at a trim code and return the columns of its record."""
    run_folder, _ = run_deck(deck, name, header, netlist, folder, code, params)
    return channel_measure.read_record(run_folder / "channel.dat")


def simulate_together(jobs, header, netlist, folder, code):
    """Run several decks side by side, one ngspice each, and return their records by name.

    jobs maps a run name to (deck, params) or (deck, params, header), the last in place of the
    corner's header. Every run is waited for, and the first failure is raised. At most SIDE_BY_SIDE
    run at once, because sign-off runs other benches beside this one.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(jobs), SIDE_BY_SIDE)) as pool:
        futures = {name: pool.submit(simulate, job[0], name, job[2] if len(job) > 2 else header, netlist, folder,
                                     code, job[1])
                   for name, job in jobs.items()}
        concurrent.futures.wait(futures.values())
    records = {}
    for name, future in futures.items():
        error = future.exception()
        if error is not None:
            raise error
        records[name] = future.result()
    return records


def header_point(header):
    """Temperature and supply that a header sets."""
    temperature = re.findall(r"(?m)^\.temp\s+(\S+)", header)
    supply = re.findall(r"(?m)^\.param vdd=(\S+)", header)
    if len(temperature) != 1 or len(supply) != 1:
        raise RunError("the header has no single .temp line and .param vdd line")
    try:
        return float(temperature[0]), float(supply[0])
    except ValueError:
        raise RunError(f"the header sets temperature {temperature[0]} and supply {supply[0]}") from None


def trimmed_code(header, netlist, folder):
    """Untrimmed gain error at 27 C and 1.2 V, the code the trim law asks for, and that code within 0 to 31."""
    record = simulate(ROOT / "benches" / "trim_point.sp", "trim_point", header_at(header, *TRIM_POINT), netlist, folder,
                      DEFAULT_CODE)
    error = channel_measure.first_output_gain(channel_measure.updates(record), 300.0)["gain_error_pct"]
    wanted = code_for(error, DEFAULT_CODE)
    return error, wanted, min(max(round(wanted), 0), LAST_CODE)


def environment():
    """Folder, header text and netlist path that sign-off hands a command."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        return folder, Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set: run this through signoff") from None
