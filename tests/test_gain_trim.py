"""Tests of the trim-code choice and deck preparation"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import deck_run  # noqa: E402
import gain_trim  # noqa: E402

HEADER = "* tt\n.lib models.lib mos_tt\n.option seed=1\n.temp 90\n.param vdd=1.32\n"


@pytest.mark.parametrize("error_pct, expected", [(0.0, 12.0), (10.0, 16.6), (-10.0, 7.4), (37.0, 29.02), (-25.0, 0.5)])
def test_code_follows_the_trim_law(error_pct, expected):
    # R at code 12 is 0.92 Rmid; a gain high by 10% needs 10% more R
    assert deck_run.code_for(error_pct, 12, exponent=1.0) == pytest.approx(expected, abs=0.05)


def test_weaker_gain_law_needs_a_larger_step():
    # 10% high with gain as R^-0.5 needs R up by 21%: 0.92 * 1.21 = 1.1132, code 21.66
    assert deck_run.code_for(10.0, 12, exponent=0.5) == pytest.approx(21.66, abs=0.05)


def test_wrong_sign_gain_is_refused():
    with pytest.raises(deck_run.RunError, match="wrong sign"):
        deck_run.code_for(-271.0, 14)


def test_high_and_low_gain_move_the_code_opposite_ways():
    assert deck_run.code_for(5.0, 12) > 12 > deck_run.code_for(-5.0, 12)


def test_header_temperature_and_supply_are_replaced():
    text = deck_run.header_at(HEADER, 27, 1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 90" not in text and "vdd=1.32" not in text
    assert deck_run.header_at(HEADER) == HEADER


def test_header_without_its_lines_is_refused():
    with pytest.raises(deck_run.RunError, match="temp"):
        deck_run.header_at("* tt\n.param vdd=1.2\n", 27, 1.2)
    with pytest.raises(deck_run.RunError, match="vdd"):
        deck_run.header_at("* tt\n.temp 27\n", 27, 1.2)


def test_missing_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain_trim.main() == 1


DECK = """* A bench
.include ../spice/brace_rate.spice
.include ../build/netlist/csa.spice
.include sensor.spice
.param trim_code=12 range75=0
x1 a b c channel_bench
.end
"""


def test_prepare_puts_the_corner_in_place_of_the_includes(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK)
    text = deck_run.prepare(deck, HEADER, "/run/cells.spice", tmp_path, 21)
    assert text.startswith("* A bench\n* tt\n")
    assert ".param trim_code=21 range75=0" in text
    assert "../build/netlist" not in text and "../spice" not in text
    assert '.include "/run/cells.spice"' in text
    assert f'.include "{tmp_path / "sensor.spice"}"' in text
    assert "$ROOT" not in (tmp_path / "brace_rate.spice").read_text()


def test_prepare_refuses_a_deck_without_its_code(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK.replace(".param trim_code=12 range75=0\n", ""))
    with pytest.raises(deck_run.RunError, match="trim_code"):
        deck_run.prepare(deck, HEADER, "/run/cells.spice", tmp_path, 21)


def test_decks_default_to_the_typical_code():
    for name in ("channel.sp", "gain_point.sp", "trim_point.sp", "zro.sp", "crosstalk.sp", "trim_line.sp"):
        text = (deck_run.ROOT / "benches" / name).read_text()
        assert f".param trim_code={deck_run.DEFAULT_CODE}" in text, name



def test_prepare_replaces_named_parameters(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK.replace(".param trim_code=12 range75=0\n", ".param trim_code=12\n.param quad_dps=0\n.param rate_angle=57.5\n"))
    text = deck_run.prepare(deck, HEADER, "/run/cells.spice", tmp_path, 9, {"quad_dps": 300, "rate_angle": 55.5})
    assert ".param quad_dps=300\n" in text and ".param rate_angle=55.5\n" in text
    with pytest.raises(deck_run.RunError, match="rate_dps"):
        deck_run.prepare(deck, HEADER, "/run/cells.spice", tmp_path, 9, {"rate_dps": 300})


def test_stated_figure_known_answer_and_refusals():
    log = "Circuit: x\nline_r = 1.05968E+07\nccds = 5.60861E-11\n"
    assert deck_run.stated(log, "line_r") == pytest.approx(1.05968e7)
    assert deck_run.stated(log, "ccds") == pytest.approx(56.0861e-12)
    with pytest.raises(deck_run.RunError, match="0 times"):
        deck_run.stated(log, "gain")
    with pytest.raises(deck_run.RunError, match="2 times"):
        deck_run.stated(log + "ccds = 1e-12\n", "ccds")
    with pytest.raises(deck_run.RunError, match="not a number"):
        deck_run.stated("line_r = 1.0e7x\n", "line_r")
    with pytest.raises(deck_run.RunError, match="not finite"):
        deck_run.stated("line_r = nan\n", "line_r")


def test_crosstalk_runs_cover_both_phase_ends():
    import channel_run
    jobs = channel_run.crosstalk_jobs()
    assert sorted(params["rate_angle"] for _, params in jobs.values()) == [55.1, 59.1]
    assert all(deck.name == "crosstalk.sp" for deck, _ in jobs.values())


def test_crosstalk_deck_drives_both_inputs_and_reverses_them_apart():
    import channel_run
    text = (deck_run.ROOT / "benches" / "crosstalk.sp").read_text()
    assert "rate_dps=300 quad_dps=300" in text
    first, back = channel_run.CROSSTALK_RATE_CHANGES
    assert f"t_reverse={{t0 + {first} * tclk}} t_return={{t0 + {back} * tclk}}" in text
    first, back = channel_run.CROSSTALK_QUAD_CHANGES
    assert f"t_quad_reverse={{t0 + {first} * tclk}} t_quad_return={{t0 + {back} * tclk}}" in text


def test_side_by_side_follows_the_affinity():
    import os
    assert 1 <= deck_run.SIDE_BY_SIDE <= min(3, len(os.sched_getaffinity(0)))


def test_header_point_known_answer_and_refusal():
    assert deck_run.header_point(HEADER) == (90.0, 1.32)
    assert deck_run.header_point(deck_run.header_at(HEADER, *deck_run.TRIM_POINT)) == deck_run.TRIM_POINT
    with pytest.raises(deck_run.RunError, match="single"):
        deck_run.header_point("* tt\n.temp 27\n")
    with pytest.raises(deck_run.RunError, match="single"):
        deck_run.header_point(HEADER + ".temp 27\n")


def test_whole_channel_decks_log_their_cpu_time_and_have_no_step_cap():
    for name in ("channel.sp", "gain_point.sp", "trim_point.sp", "zro.sp", "crosstalk.sp", "supply.sp"):
        text = (deck_run.ROOT / "benches" / name).read_text()
        assert "rusage time\nshell python3 $ROOT/scripts/ngspice_cpu.py\n.endc" in text, name
        tran = [line for line in text.splitlines() if line.startswith("tran ")]
        assert len(tran) == 1 and len(tran[0].split()) == 3, name


def test_prepare_puts_the_root_in_place(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK.replace(".end\n", ".control\nshell python3 $ROOT/scripts/ngspice_cpu.py\n.endc\n.end\n"))
    text = deck_run.prepare(deck, HEADER, "/run/cells.spice", tmp_path, 12)
    assert f"shell python3 {deck_run.ROOT}/scripts/ngspice_cpu.py" in text and "$ROOT" not in text


def test_cpu_seconds_known_answer_and_refusals():
    assert deck_run.cpu_seconds("Circuit: x\nngspice CPU seconds: 142.37\n") == pytest.approx(142.37)
    with pytest.raises(deck_run.RunError, match="0 times"):
        deck_run.cpu_seconds("Total analysis time (seconds) = 186\n")
    with pytest.raises(deck_run.RunError, match="2 times"):
        deck_run.cpu_seconds("ngspice CPU seconds: 1\nngspice CPU seconds: 2\n")
    with pytest.raises(deck_run.RunError, match="not a number"):
        deck_run.cpu_seconds("ngspice CPU seconds: 1.2.3\n")


def test_run_ngspice_logs_the_process_cpu_time(tmp_path):
    print("running a short transient and reading its CPU time from the process")
    deck = "* rc\nv1 a 0 pulse(0 1 0 1n 1n 1u 2u)\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 1n 2m\n.endc\n.end\n"
    log = deck_run.run_ngspice(tmp_path / "rc", deck)
    seconds = deck_run.cpu_seconds(log)
    assert 0 < seconds < 60
    assert f"ngspice CPU seconds: {seconds:.2f}" in (tmp_path / "rc" / "run.log").read_text()


def test_run_ngspice_keeps_the_deck_own_cpu_line(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, ["out = 1\nngspice CPU seconds: 7.50\n"])
    log = deck_run.run_ngspice(tmp_path / "own", "* any\n.end\n")
    assert deck_run.cpu_seconds(log) == pytest.approx(7.5)


def test_run_ngspice_returns_the_log_of_a_good_deck(tmp_path):
    print("running a two-resistor divider in ngspice")
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet out = v(b)\necho \"out = $&out\"\n.endc\n.end\n"
    log = deck_run.run_ngspice(tmp_path / "good", deck)
    assert deck_run.stated(log, "out") == pytest.approx(0.75, abs=1e-6)
    assert (tmp_path / "good" / "run.log").exists()


def test_run_ngspice_refuses_a_failed_deck(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a b 1k\nxmissing b 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(deck_run.RunError, match="ngspice failed"):
        deck_run.run_ngspice(tmp_path / "bad", deck)


FALLBACK = "Note: Transient op started\nTransient op finished successfully\n"


def test_run_ngspice_refuses_a_transient_operating_point(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [FALLBACK])
    with pytest.raises(deck_run.RunError, match="fell back to a transient one"):
        deck_run.run_ngspice(tmp_path / "fallback", "* any\n.end\n")


def test_run_ngspice_lets_a_block_deck_take_a_transient_operating_point(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [FALLBACK])
    log = deck_run.run_ngspice(tmp_path / "block", "* any\n.end\n", sequencer=False)
    assert "Transient op started" in log


def fake_ngspice(monkeypatch, logs):
    """Replace ngspice by a stub that prints the given logs in turn, takes 2.5 CPU seconds each and
    records the decks it was given."""
    decks = []

    def launch(arguments, cwd):
        decks.append((Path(cwd) / arguments[-1]).read_text())
        return 0, logs[len(decks) - 1], 2.5
    monkeypatch.setattr(deck_run, "launch", launch)
    return decks


STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 4.40388e-06, timestep = 3.125e-19: trouble with node \"vdd\"\n"


def test_a_stopped_run_is_run_again_with_xtrtol_1(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK.replace(".end\n", ".control\nset xtrtol=3\ntran 1u 1m\n.endc\n.end\n"))
    decks = fake_ngspice(monkeypatch, [STOPPED, "Total analysis time (seconds) = 1\n"])
    run_folder, log = deck_run.run_deck(deck, "point", HEADER, "/run/cells.spice", tmp_path, 12)
    print(f"ran {len(decks)} decks, kept {run_folder.name}")
    assert len(decks) == 2
    assert "set xtrtol=3\n" in decks[0] and "set xtrtol=1\n" in decks[1]
    assert run_folder == tmp_path / "point_xtrtol1"
    assert str(run_folder / "brace_rate.spice") in decks[1]
    assert (tmp_path / "point" / "run.log").read_text() == STOPPED + "ngspice CPU seconds: 2.50\n"
    assert deck_run.cpu_seconds(log) == pytest.approx(2.5)


def test_a_second_stop_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK.replace(".end\n", ".control\nset xtrtol=3\ntran 1u 1m\n.endc\n.end\n"))
    fake_ngspice(monkeypatch, [STOPPED, STOPPED])
    with pytest.raises(deck_run.RunError):
        deck_run.run_deck(deck, "point", HEADER, "/run/cells.spice", tmp_path, 12)


def test_another_failure_is_not_run_again(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK.replace(".end\n", ".control\nset xtrtol=3\ntran 1u 1m\n.endc\n.end\n"))
    decks = fake_ngspice(monkeypatch, ["Error: unknown subckt: channel_bench\n", "Total analysis time (seconds) = 1\n"])
    with pytest.raises(deck_run.RunError):
        deck_run.run_deck(deck, "point", HEADER, "/run/cells.spice", tmp_path, 12)
    assert len(decks) == 1
