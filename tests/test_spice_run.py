"""Tests of the ngspice runner's log reading"""

import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import spice  # noqa: E402


# Check the measures read from a log

def test_parse_measures_reads_each_name_and_keeps_the_last():
    text = "\n".join(["delay               =  1.250000e-11 targ= 2.1e-10 trig= 1.97e-10",
                      "power = -3.5e-4",
                      "  Early = 7e-01",
                      "delay = 2.5e-11",
                      "not a measure: x = y"])
    values = spice.parse_measures(text)
    assert values == {"delay": pytest.approx(2.5e-11), "power": pytest.approx(-3.5e-4),
                      "early": pytest.approx(0.7)}


def test_parse_measures_of_a_garbled_log_finds_nothing_and_need_fails():
    values = spice.parse_measures("delay = failed\n= 3\n")
    assert values == {}
    with pytest.raises(spice.SimulationError):
        spice.need(values, "delay")


# Check which log lines fail a run

def fake_ngspice(folder, lines, code=0, cpu_seconds=0.0):
    """An ngspice stand-in on PATH that spends cpu_seconds, prints the given log and exits."""
    script = folder / "ngspice"
    text = "".join(f"print({line!r})\n" for line in lines)
    spend = (f"import time\nt = time.process_time()\n"
             f"while time.process_time() - t < {cpu_seconds}: pass\n")
    script.write_text(f"#!{sys.executable}\n{spend}{text}import sys\nsys.exit({code})\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("GC_RUN_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return bin_folder


REVERSAL = "Error: time reversal (5.1230000001e-09->5.122e-09) in Icarus Shim VPI!"


def test_run_tolerates_the_exact_time_reversal_line(run_folder):
    fake_ngspice(run_folder, ["XSPICE time is behind vtime:", REVERSAL, "t_fb = 1.5e-10"])
    values = spice.run("reversal", "* deck\n", tolerate=loop.TIME_REVERSAL)
    assert values["t_fb"] == pytest.approx(1.5e-10)


@pytest.mark.parametrize("line", [
    "Error: time reversal (5.1e-09->5.0e-09) in Icarus Shim VPI! and more",
    "XSPICE Error: no such vector",
    "Cosim Error: d_cosim failed to load simulation binary",
    "doAnalyses: TRAN:  Timestep too small; time = 5e-10",
])
def test_run_fails_on_any_other_error_line(run_folder, line):
    fake_ngspice(run_folder, [line])
    with pytest.raises(spice.SimulationError):
        spice.run("other", "* deck\n", tolerate=loop.TIME_REVERSAL)


def test_run_without_tolerance_fails_on_a_time_reversal(run_folder):
    fake_ngspice(run_folder, [REVERSAL])
    with pytest.raises(spice.SimulationError):
        spice.run("strict", "* deck\n")


def test_run_that_exits_non_zero_names_the_word_in_its_log(run_folder):
    fake_ngspice(run_folder, ["doAnalyses: TRAN:  Timestep too small; time = 5e-10"], code=1)
    with pytest.raises(spice.SimulationError, match="exited 1 with 'Timestep too small'"):
        spice.run("stalled", "* deck\n")


def test_run_that_exits_non_zero_with_a_clean_log_still_fails(run_folder):
    fake_ngspice(run_folder, ["t_fb = 1.5e-10"], code=1)
    with pytest.raises(spice.SimulationError, match="exited 1, see"):
        spice.run("crashed", "* deck\n")


# Check the bench's CPU minutes

def test_run_prints_its_own_deck_cpu(run_folder, capsys):
    fake_ngspice(run_folder, ["t_fb = 1.5e-10"], cpu_seconds=0.6)
    spice.run("spent/deck", "* deck\n")
    line = [text for text in capsys.readouterr().out.splitlines() if "CPU seconds" in text]
    assert len(line) == 1 and line[0].startswith("spent/deck: ")
    assert 0.5 < float(line[0].split()[1]) < 3.0


def test_cpu_minutes_counts_a_waited_child_and_is_printed_last(capsys):
    import subprocess
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time\nt = time.process_time()\n"
                    "while time.process_time() - t < 0.6: pass"], check=True)
    spent = spice.cpu_minutes() - before
    assert 0.5 / 60 < spent < 3.0 / 60

    spice.main(lambda: spice.figure("x", 1.0))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "x = 1" and lines[-1].startswith("cpu_minutes = ")


def test_a_failed_bench_prints_no_cpu_minutes(capsys):
    def body():
        raise spice.SimulationError("deck missing")
    with pytest.raises(SystemExit) as stop:
        spice.main(body)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert "cpu_minutes" not in captured.out and "deck missing" in captured.err
