"""Shared bench plumbing: decks, ngspice runs and figure output."""

import math
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI_FILE = "asap7/models/osdi/bsimcmg.osdi"
CELL_FILE = "asap7/netlist/asap7sc7p5t_28_R.cdl"
KIT_DRIVER = "INVx2_ASAP7_75t_R"
KIT_STAGE = "gc_kit_stage"
DRIVER = "gc_code_driver"
LOGIC_INPUT_CELL = "BUFx2_ASAP7_75t_R"
LOGIC_INPUT = "gc_logic_input"

_FAILURES = ("Timestep too small", "aborted", "Error:", "error:", "ERROR",
             "simulation(s) aborted", "no such vector")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(" + _NUMBER + r")")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    """The kit's root folder from $PDK_ROOT, which must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set: point it at the folder that holds asap7/")
    return Path(root)


def workdir():
    """The run folder that signoff gives the bench, or a named one outside it."""
    folder = os.environ.get("SIGNOFF_DIR") or os.environ.get("GC_RUN_DIR")
    if not folder:
        raise SimulationError("neither SIGNOFF_DIR nor GC_RUN_DIR is set")
    path = Path(folder)
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner():
    """Corner settings from signoff's environment; every one must be present."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "RSPREAD", "CSPREAD", "CWIRE")
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("corner variables missing: " + ", ".join(missing))
    env = {n.lower(): os.environ["SIGNOFF_" + n] for n in names}
    for key in ("vdd", "temp", "rspread", "cspread", "cwire"):
        env[key] = float(env[key])
    return env


def header(decoupled=False):
    """Lines that pull in signoff's models, parameters, the listed cells and the code driver.

    The code drivers run from vdd_code, a supply of their own at the corner's vdd, so that
    their current never counts as analog power. With decoupled set, vdd_code has the logic
    rail's source resistance and decoupling (code_supply) in place of an ideal source.
    """
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{name} does not name a file")
        files.append(f".include {path}")
    vdd = corner()["vdd"]
    files.append(f".include {write_driver(workdir())}")
    files.append(code_supply(vdd) if decoupled else f"vcode_supply vdd_code 0 {vdd:.6g}")
    return "\n".join(files) + "\n"


CODE_SUPPLY_OHMS = 1.0
CODE_SUPPLY_DECOUPLING_F = 10e-12


def code_supply(vdd):
    """vdd_code behind the logic rail's source resistance, with its decoupling.

    An ideal source on vdd_code leaves the drivers' summed current as a branch unknown with no
    resistance in it, and at the tiny time steps around a breakpoint its Newton test failed
    (doc/notes/loop-locked-stall.rst). 1 ohm and 10 pF droop by well under a millivolt
    when every code bit switches at once.
    """
    return (f"vcode_supply vdd_code_src 0 {vdd:.6g}\n"
            f"rcode_supply vdd_code_src vdd_code {CODE_SUPPLY_OHMS:g}\n"
            f"ccode_supply vdd_code 0 {CODE_SUPPLY_DECOUPLING_F:g}")


def smooth_clock(name, node, low_node, first_rise_ps, period_ps, edge_ps, vdd):
    """A clock from 0 to vdd with rounded edges, as a B source from low_node to node.

    Every rise crosses mid-swing at first_rise_ps plus a whole number of periods, and every fall
    half a period later; the edges are tanh steps whose 10 to 90 % time is edge_ps. The source
    holds 0 until a quarter period before the first rise. It sets no breakpoints, where a PULSE
    sets one at each corner.
    """
    if not (period_ps > 8 * edge_ps > 0 and math.isfinite(first_rise_ps)):
        raise SimulationError(f"clock {name}: period {period_ps} ps and edge {edge_ps} ps "
                              "are not usable")
    tau = edge_ps / (2 * math.atanh(0.8))
    # The sine's slope at its zero crossings sets tau; its curvature is negligible within an edge
    gain = period_ps / (2 * math.pi * tau)
    phase = f"6.283185307*(time-{first_rise_ps * 1e-12:.9e})/{period_ps * 1e-12:.9e}"
    gate = (f"(1+tanh((time-{(first_rise_ps - period_ps / 4) * 1e-12:.9e})/"
            f"{period_ps * 1e-12 / 40:.6e}))")
    return (f"b{name} {node} {low_node} v={vdd / 4:.6g}*(1+tanh({gain:.6g}*sin({phase})))"
            f"*{gate}")


def driver_subcircuit(path, cell=KIT_DRIVER, name=KIT_STAGE):
    """The kit's logic cell from its .cdl netlist, renamed, as an ngspice subcircuit.

    Devices keep the kit's models, lengths and fin counts. Their names gain a leading N
    because OSDI devices must start with N, and w= is dropped because the BSIM-CMG model takes
    no width (nfin sets it). Pins stay in the kit's order (A VDD VSS Y).
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"cell netlist {path} not found")
    text = path.read_text(errors="replace")
    pattern = r"^\.subckt\s+" + re.escape(cell) + r"\s+(.*?)$(.*?)^\.ends\b"
    match = re.search(pattern, text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"no complete {cell} subcircuit in {path}")
    pins = match.group(1).split()
    if [p.upper() for p in pins] != ["A", "VDD", "VSS", "Y"]:
        raise SimulationError(f"{cell} pins are {pins}, not A VDD VSS Y")

    # rename and check each device
    devices = []
    for line in match.group(2).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        sizes = dict(f.lower().split("=", 1) for f in fields[6:] if "=" in f)
        model = fields[5].lower() if len(fields) > 5 else ""
        if (fields[0][:1].upper() != "M" or len(fields) < 6
                or not re.fullmatch(r"[np]mos_\w+", model)
                or "l" not in sizes or "nfin" not in sizes):
            raise SimulationError(f"{cell}: unreadable device line '{line}'")
        kept = " ".join(f"{key}={sizes[key]}" for key in ("l", "nfin"))
        devices.append(f"N{fields[0]} {' '.join(fields[1:5])} {model} {kept}")
    if not devices:
        raise SimulationError(f"{cell} has no devices in {path}")
    return "\n".join([f".subckt {name} {' '.join(pins)}", *devices, f".ends {name}"]) + "\n"


def driver_pair(path):
    """The code driver: the kit's output stage behind an ideal inversion of the logic level.

    The stage is the kit's INVx2, whose devices are those of BUFx2's output stage. Its ideal
    pre-driver keeps a driver's input level equal to the code bit, as BUFx2's was, and leaves
    out BUFx2's 2-fin input inverter, which cost 64 of the top level's 538 devices and about
    11 % of its CPU time (doc/notes/code-driver.rst).
    """
    stage = driver_subcircuit(path, KIT_DRIVER, KIT_STAGE)
    wrapper = (f".subckt {DRIVER} A VDD VSS Y\n"
               f"bpre a_n VSS v=v(VDD,VSS)-v(A,VSS)\n"
               f"xstage a_n VDD VSS Y {KIT_STAGE}\n"
               f".ends {DRIVER}\n")
    return stage + wrapper


def write_driver(folder):
    """Write the code driver and the logic's input subcircuits into a run folder whole and
    return the path."""
    cells = pdk_root() / CELL_FILE
    text = (f"* {KIT_DRIVER} from the kit as {KIT_STAGE}, driven as {DRIVER}\n"
            + driver_pair(cells)
            + f"* {LOGIC_INPUT_CELL} from the kit as {LOGIC_INPUT}\n"
            + driver_subcircuit(cells, LOGIC_INPUT_CELL, LOGIC_INPUT))
    path = Path(folder) / f"{DRIVER}.sp"
    replace_whole(path, text)
    return path


def code_driver(out_node, in_node):
    """One driver instance line: in_node carries the logic level, out_node the driven code bit."""
    label = re.sub(r"\W", "_", out_node)
    return f"xdrv_{label} {in_node} vdd_code 0 {out_node} {DRIVER}"


def logic_load(node):
    """One instance line: the logic's input on node, taken as the kit's BUFx2 on the logic's
    supply, with its output left open."""
    label = re.sub(r"\W", "_", node)
    return f"xin_{label} {node} vdd_code 0 {label}_logic {LOGIC_INPUT}"


def subcircuit(cell):
    """Lines of one cell's subcircuit in SIGNOFF_NETLIST, from .subckt to .ends."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_NETLIST does not name a file")
    pattern = r"^\.subckt\s+" + re.escape(cell) + r"\b.*?^\.ends\b[^\n]*"
    match = re.search(pattern, Path(path).read_text(), re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"no {cell} subcircuit in SIGNOFF_NETLIST")
    return match.group(0).splitlines()


def seeded_copy(lines, name, seed, sigma):
    """A subcircuit renamed, with a threshold shift on each device drawn from one seed.

    The shifts are normal with sigma in volts and are handed to the devices in netlist order.
    """
    opened = lines and re.match(r"\.subckt\s+\S", lines[0], re.I)
    if not opened or not re.match(r"\.ends\b", lines[-1], re.I):
        raise SimulationError("lines do not hold one subcircuit from .subckt to .ends")
    if not math.isfinite(sigma) or sigma < 0:
        raise SimulationError(f"sigma {sigma} is not usable")
    cell = lines[0].split()[1]
    devices = [i for i, line in enumerate(lines) if line[:1] in ("N", "n")]
    if not devices:
        raise SimulationError(f"{cell} has no devices")
    shifts = np.random.default_rng(seed).normal(0.0, sigma, len(devices))
    out = list(lines)
    out[0] = re.sub(re.escape(cell), name, out[0], count=1, flags=re.I)
    out[-1] = f".ends {name}"
    for index, shift in zip(devices, shifts):
        out[index] = out[index].split(" $")[0].rstrip() + f" delvtrand={shift:.6e}"
    return "\n".join(out) + "\n"


def code_sources(name, code, width, high):
    """A static code, name0 first, each bit driven through one kit driver as the logic would.

    high is the level of a 1 at the driver input: a number, or a parameter written as "{vdd}".
    """
    if not 0 <= code < 1 << width:
        raise SimulationError(f"{name} code {code} does not fit in {width} bits")
    level = high if isinstance(high, str) else f"{high:.4g}"
    lines = []
    for k in range(width):
        lines.append(f"v{name}{k} {name}{k}_in 0 {level if code >> k & 1 else 0}")
        lines.append(code_driver(f"{name}{k}", f"{name}{k}_in"))
    return "\n".join(lines)


def write_spiceinit(folder):
    """ngspice's start file: one thread and the kit's compiled models.

    Benches run decks side by side in one folder, and a start file read while another run
    rewrites it loses the models, so it is written once and replaced whole.
    """
    text = f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk_root() / OSDI_FILE}\n"
    replace_whole(Path(folder) / ".spiceinit", text)


def replace_whole(path, text):
    """Write a file through a temporary one so that a reader never sees it half written."""
    if path.is_file() and path.read_text() == text:
        return
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def run(name, deck, tolerate=()):
    """Run one deck in batch mode and return its measures; any failure raises.

    A name with a folder in it ("settle/run") runs in that folder of the run folder. No run
    has a time limit of its own: the bench's minutes in signoff bound the whole, so that what
    a bench computes never depends on the speed of the machine.

    A line that matches one of the regular expressions in tolerate, whole and with its outer
    blanks stripped, is not read as a failure; the caller must check by other means what such
    a line warns of.
    """
    deck_path = workdir() / f"{name}.sp"
    folder = deck_path.parent
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    log_path = folder / f"{deck_path.stem}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        returncode, seconds = wait_cpu(process)
    progress(f"{name}: {seconds:.1f} CPU seconds")
    log = log_path.read_text(errors="replace")
    patterns = [re.compile(pattern) for pattern in tolerate]
    lines = [line for line in log.splitlines()
             if not any(pattern.fullmatch(line.strip()) for pattern in patterns)]
    words = [word for word in _FAILURES if any(word in line for line in lines)]
    if returncode != 0:
        said = f" with '{words[0]}'" if words else ""
        raise SimulationError(f"{name}: ngspice exited {returncode}{said}, see {log_path}")
    if words:
        raise SimulationError(f"{name}: '{words[0]}' in {log_path}")
    return parse_measures(log)


def wait_cpu(process):
    """Wait for a child; return its exit code and its own CPU seconds, user and system.

    Benches run decks side by side from threads, so the CPU of one deck is read from its own
    wait, never from a difference of the whole process's children.
    """
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def parse_measures(text):
    """Every 'name = number' line of an ngspice log, last value kept."""
    values = {}
    for line in text.splitlines():
        match = _MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, *names):
    """Values of named measures; a missing or non-finite one raises."""
    out = []
    for name in names:
        value = values.get(name.lower())
        if value is None or not math.isfinite(value):
            raise SimulationError(f"measure {name} missing or not finite")
        out.append(value)
    return out if len(out) > 1 else out[0]


def read_table(path):
    """Columns of an ngspice wrdata file (x y pairs) as lists of floats."""
    rows = []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if parts:
            rows.append([float(p) for p in parts])
    if not rows:
        raise SimulationError(f"{path} is empty")
    return [list(col) for col in zip(*rows)]


def figure(name, value, digits=6):
    """Print one judged figure; a missing or non-finite value is a failure."""
    if value is None or not math.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def progress(message):
    """Progress line for the log; it never holds an equals sign, so nothing judges it."""
    print(message.replace("=", ":"), flush=True)


def cpu_minutes():
    """CPU minutes of this process and every simulation it has waited for, user and system."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60


def main(body):
    """Run a bench body and exit non-zero with a message when anything fails.

    Every bench that finishes prints its CPU minutes, so that the sign-off's time budget can be
    read bench by bench from the run's logs.
    """
    try:
        body()
        figure("cpu_minutes", cpu_minutes(), 4)
    except Exception as exc:  # noqa: BLE001 - every failure must end the bench with a message
        print(f"bench failed: {exc}".replace("=", ":"), file=sys.stderr, flush=True)
        sys.exit(1)
