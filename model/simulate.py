"""Build and run the Verilator model testbench"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
SOURCES = [MODEL / "gc_model_pkg.sv", MODEL / "gc_mdll_model.sv", MODEL / "gc_model_tb.sv"]
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")

# Quiet the warnings that the testbench's real arithmetic sets off. A declaration with an
# initial value in a process is static and set only once, so that warning stops the build.
QUIET = ["-Wno-fatal", "-Wno-WIDTHEXPAND", "-Wno-WIDTHTRUNC", "-Wno-BLKSEQ",
         "-Wno-TIMESCALEMOD", "-Wno-REALCVT", "-Werror-IMPLICITSTATIC"]


class ModelError(RuntimeError):
    pass


def build(folder, jobs=1, logic=ROOT / "rtl"):
    """Verilate the testbench around the logic (rtl/ unless another folder is given) and return
    the binary's path."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on the PATH")
    rtl = sorted(Path(logic).glob("*.sv"))
    if not any(path.name == "gc_ctrl.sv" for path in rtl):
        raise ModelError(f"{logic} holds no gc_ctrl.sv")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-j", str(jobs), *QUIET,
               "--top-module", "gc_model_tb", "--Mdir", str(folder / "obj"),
               str(SOURCES[0]), *map(str, rtl), *map(str, SOURCES[1:])]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = folder / "obj" / "Vgc_model_tb"
    if result.returncode != 0 or not binary.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise ModelError(f"Verilator build failed (see {folder / 'build.log'}):\n{tail}")
    return binary


def parse(text):
    """Figures of a testbench run; a repeated figure is an error."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            name, value = match.group(1), float(match.group(2))
            if name in figures:
                raise ModelError(f"figure {name} is printed twice")
            figures[name] = value
    return figures


def run(binary, table, scenario, folder, name, **options):
    """Run one scenario; the figures it printed, with its log kept beside them."""
    arguments = [str(Path(binary).resolve()), f"+table={Path(table).resolve()}",
                 f"+scenario={scenario}"]
    for key, value in options.items():
        arguments.append(f"+{key}" if value is True else f"+{key}={value}")
    result = subprocess.run(arguments, capture_output=True, text=True, check=False,
                            cwd=folder)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-10:])
        raise ModelError(f"{name} exited with {result.returncode}:\n{tail}")
    figures = parse(result.stdout)
    for needed in ("cycles", "failures"):
        if needed not in figures:
            raise ModelError(f"{name} printed no {needed} line")
    return figures, log
