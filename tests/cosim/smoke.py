#!/usr/bin/env python3
"""gc_ctrl co-simulation smoke test"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

DECK = ROOT / "tests" / "cosim" / "smoke.sp"
SOURCES = ["benches/loop_logic.sv"] + sorted(f"rtl/{path.name}"
                                              for path in (ROOT / "rtl").glob("*.sv"))
PRESETS = {"BAND_PRESET": 9, "FINE_PRESET": 2050, "TRIM_PRESET": 300, "N": 16}
LOG = "smoke_logic.log"
VDD = 0.7
EDGES = 40
REF_PERIOD = 4e-9
FIRST_EDGE = 2e-9
CODE_DELAY_MAX = 50e-12

failures = []


def check(name, ok, detail=""):
    print(f"{'pass' if ok else 'FAIL'}: {name}{' (' + detail + ')' if detail else ''}", flush=True)
    if not ok:
        failures.append(name)


def compile_command(build):
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-o", str(build / "loop_logic.vvp")]
    for name, value in PRESETS.items():
        command += ["-P", f"loop_logic.{name}={value}"]
    command += ["-P", f'loop_logic.LOG_FILE="{LOG}"']
    return command + [str(ROOT / source) for source in SOURCES]


def read_log(path):
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    columns = ("time_ps", "bb_early", "apd_early", "fine", "integrator", "trim",
               "accumulator", "reversals", "gear", "settled")
    table = np.array([[float(value) for value in row] for row in rows])
    return {name: table[:, k] for k, name in enumerate(columns)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "cosim"),
                        help="folder for the .vvp, the log and the waveforms")
    build = Path(parser.parse_args().build).resolve()
    build.mkdir(parents=True, exist_ok=True)

    # Build the wrapper
    command = compile_command(build)
    print("compiling: " + " ".join(command), flush=True)
    subprocess.run(command, check=True)

    # Run ngspice with one thread
    (build / ".spiceinit").write_text("set num_threads=1\n")
    for name in (LOG, "smoke.dat"):
        (build / name).unlink(missing_ok=True)
    print(f"running ngspice on {DECK.name} in {build}", flush=True)
    with open(build / "smoke.out", "w") as out:
        result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=build, stdout=out,
                                stderr=subprocess.STDOUT, timeout=600)
    text = (build / "smoke.out").read_text(errors="replace")
    check("ngspice exit", result.returncode == 0, f"code {result.returncode}")
    check("ngspice log clean", not any(word in text for word in ("Error", "error:", "aborted")))
    if failures:
        return 1

    # Check the logic log line by line
    log = read_log(build / LOG)
    check("one log line per lck edge", log["time_ps"].size == EDGES, f"{log['time_ps'].size} lines")
    expected = (FIRST_EDGE + REF_PERIOD * np.arange(EDGES)) * 1e12
    skew = np.abs(log["time_ps"] - expected).max()
    check("log times at lck edges", skew < 20, f"worst {skew:.0f} ps from the clock")

    step = np.diff(np.concatenate(([PRESETS["FINE_PRESET"] + 0.5], log["integrator"])))
    wanted = np.where(log["bb_early"] == 1, 0.125, -0.125)
    check("fine integrator moves 1/8 LSB toward bb_early", np.allclose(step, wanted))

    trim_step = np.diff(np.concatenate(([PRESETS["TRIM_PRESET"]], log["trim"])))
    against = ((trim_step > 0) & (log["apd_early"] == 1)) | ((trim_step < 0) & (log["apd_early"] == 0))
    check("trim never steps against apd_early", not np.any(against))
    check("trim steps down then up then down", list(trim_step[trim_step != 0]) == [-1] * 3 + [1] * 4 + [-1])
    check("gear narrows at the second reversal",
          list(log["gear"]) == [0] * 35 + [1] * 5 and log["reversals"][-1] == 2)

    # Read the analog codes back from the bridges
    data = np.loadtxt(build / "smoke.dat")
    time = data[:, 0]
    lck, fine, trim, band, n, inj_en = (data[:, k] for k in (1, 3, 5, 7, 9, 11))
    edges = measure.crossings(time, lck, VDD / 2, "rise")
    check("lck edges in the waveform", edges.size == EDGES, f"{edges.size} edges")

    def at(wave, when):
        return np.interp(when, time, wave)

    fine_before = np.round(at(fine, edges - 1e-9))
    fine_after = np.round(at(fine, edges + 1e-9))
    trim_before = np.round(at(trim, edges - 1e-9))
    trim_after = np.round(at(trim, edges + 1e-9))
    check("fine level matches the logic", np.array_equal(fine_after, log["fine"]))
    check("trim level matches the logic", np.array_equal(trim_after, log["trim"]))
    check("fine level starts at preset", fine_before[0] == PRESETS["FINE_PRESET"])
    check("trim level starts at preset", trim_before[0] == PRESETS["TRIM_PRESET"])

    up = fine_after - fine_before
    check("fine level never moves against bb_early",
          not np.any(((up > 0) & (log["bb_early"] == 0)) | ((up < 0) & (log["bb_early"] == 1))))
    check("band and n held", np.allclose(at(band, edges), PRESETS["BAND_PRESET"], atol=0.01)
          and np.allclose(at(n, edges), PRESETS["N"], atol=0.01))
    check("inj_en rises at the first lck edge",
          at(inj_en, edges[0] - 1e-10) < 0.01 and at(inj_en, edges[0] + 1e-10) > VDD - 0.01)

    # Time each code change from its lck edge
    delays = []
    for wave, before, after in ((fine, fine_before, fine_after), (trim, trim_before, trim_after)):
        for edge, old, new in zip(edges, before, after):
            if old != new:
                window = (time > edge) & (time < edge + 1e-9)
                crossing = measure.crossings(time[window], wave[window], (old + new) / 2, "both")
                delays.append(crossing[0] - edge)
    delays = np.array(delays)
    check("codes change just after lck", delays.size > 0 and delays.max() < CODE_DELAY_MAX,
          f"{delays.size} changes, {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps")

    print(f"{len(failures)} failed", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
