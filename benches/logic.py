"""Logic testbench closed around the model"""

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402
import simulate  # noqa: E402
import spice  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
RESET_TEST = ROOT / "tests" / "rtl" / "tb_reset.sv"
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)$", re.M)

# Trim's balance is placed this far beyond an end of the delay line
BEYOND_PS = 10.0


def trim_shifts(values):
    """Reference path shifts (ps) that leave trim no balance, past code 0 and past code 511."""
    span = params.delay_table(values)[-1]
    balance = (values["div_delay_ps"] + values["bbpd_offset_ps"] - values["apd_offset_ps"]
               - values["ref_path_ps"])
    return balance + BEYOND_PS, balance - span - BEYOND_PS


def cases(values):
    """Case name, scenario and testbench options."""
    target = values["ref_period_ps"] / values["n"]
    temp = values["temp_c"]
    at_band = {band: target / params.period(values, band, 2048, temp) for band in (0, 31)}
    too_fast = 0.9 * target / params.period(values, 31, 4095, temp)
    past_low, past_high = trim_shifts(values)
    listed = [("cold_start_n16", "cold", {"n": 16})]
    listed += [(f"lock_n{ratio}", "cold", {"n": ratio}) for ratio in (14, 15, 17, 18, 19)]
    listed += [
        ("cal_fail", "cal_fail", {"dco_scale": f"{too_fast:.5f}"}),
        ("trim_end_0", "trim_end", {"trim_end": 0, "ref_path_shift_ps": f"{past_low:.3f}"}),
        ("trim_end_511", "trim_end", {"trim_end": 511,
                                      "ref_path_shift_ps": f"{past_high:.3f}"}),
        ("lock_loss_and_relock", "relock", {}),
        ("n_refused", "bad_n", {}),
        ("n_write_restarts", "write_n", {"next_n": 18}),
        ("band_search_end_0", "band_end", {"band": 0, "dco_scale": f"{at_band[0]:.5f}"}),
        ("band_search_end_31", "band_end", {"band": 31, "dco_scale": f"{at_band[31]:.5f}"}),
        ("acq_3pct_error", "acq_error", {}),
    ]
    return listed


def reset_test(folder):
    """Icarus reset test of gc_ctrl; its count of unknown outputs."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spice.SimulationError(f"{tool} is not on the PATH")
    if not RESET_TEST.is_file():
        raise spice.SimulationError(f"{RESET_TEST.relative_to(ROOT)} is missing")
    image = folder / "tb_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RESET_TEST),
                               *map(str, sorted((ROOT / "rtl").glob("*.sv")))],
                              capture_output=True, text=True, check=False)
    if compiled.returncode != 0:
        raise spice.SimulationError("Icarus build of the reset test failed:\n" + compiled.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            check=False, cwd=folder)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    found = RESET_LINE.findall(result.stdout)
    if len(found) != 1:
        raise spice.SimulationError(f"reset test printed {len(found)} reset_unknowns lines")
    return int(found[0])


def body():
    began = time.monotonic()
    folder = spice.workdir().resolve()
    values = params.read(NOMINAL)
    table = folder / "nominal.tab"
    params.write_table(values, table)
    spice.progress(f"logic testbench around the model with {NOMINAL.relative_to(ROOT)}, "
                   "typed-in nominal values")

    # Build once
    binary = simulate.build(folder / "build")
    spice.progress(f"built in {time.monotonic() - began:.0f} s")

    # Run every case
    failures = 0
    listed = cases(values)
    for name, scenario, options in listed:
        result, log = simulate.run(binary, table, scenario, folder, name, **options)
        failed = int(result["failures"])
        failures += failed
        spice.progress(f"case {name}: {failed} failed checks in {result['cycles']:.0f} cycles")
        for line in log.splitlines():
            if line.startswith("FAIL"):
                spice.progress("  " + line)

    # Reset test in Icarus
    unknowns = reset_test(folder)
    spice.progress(f"reset test: {unknowns} unknown outputs")

    spice.progress(f"logic bench took {time.monotonic() - began:.0f} s")
    spice.figure("failures", failures)
    spice.figure("cases", len(listed))
    spice.figure("reset_unknowns", unknowns)


if __name__ == "__main__":
    spice.main(body)
