"""Tests of the shared bench plumbing"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

BUFFER = """* two cells of a logic library
.SUBCKT INVx1_TEST A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT BUFx2_TEST A VDD VSS Y
MM3 Y AN VSS VSS nmos_rvt w=162.00n l=20n nfin=6
MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2
MM0 Y AN VDD VDD pmos_rvt w=162.00n l=20n nfin=6
MM1 AN A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS
"""


def bits(text, name, width):
    """Driver input level of each bit, name0 first, from code_sources lines."""
    levels = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[0].startswith("v"):
            levels[fields[1]] = fields[3]
    return [levels[f"{name}{k}_in"] for k in range(width)]


# Check the code sources

def test_code_sources_known_pattern():
    text = spice.code_sources("trim", 0b101, 3, 0.7)
    assert bits(text, "trim", 3) == ["0.7", "0", "0.7"]


@pytest.mark.parametrize("code, pattern", [(0b110, ["0", "0.7", "0.7"]),
                                           (0b011, ["0.7", "0.7", "0"])])
def test_code_sources_bit_order_in_either_order(code, pattern):
    assert bits(spice.code_sources("trim", code, 3, 0.7), "trim", 3) == pattern


def test_code_sources_go_through_one_driver_each():
    lines = spice.code_sources("band", 1, 2, "{vdd}").splitlines()
    assert lines == [
        "vband0 band0_in 0 {vdd}", "xdrv_band0 band0_in vdd_code 0 band0 gc_code_driver",
        "vband1 band1_in 0 0", "xdrv_band1 band1_in vdd_code 0 band1 gc_code_driver"]


@pytest.mark.parametrize("code", [-1, 8])
def test_code_sources_reject_code_outside_width(code):
    with pytest.raises(spice.SimulationError):
        spice.code_sources("trim", code, 3, 0.7)


def test_code_driver_line():
    assert spice.code_driver("trim4", "step4") == "xdrv_trim4 step4 vdd_code 0 trim4 gc_code_driver"


# Check the driver reader

def test_driver_subcircuit_renames_devices_and_drops_width(tmp_path):
    path = tmp_path / "cells.cdl"
    path.write_text(BUFFER)
    lines = spice.driver_subcircuit(path, "BUFx2_TEST", "gc_code_driver").splitlines()
    assert lines == [
        ".subckt gc_code_driver A VDD VSS Y",
        "NMM3 Y AN VSS VSS nmos_rvt l=20n nfin=6",
        "NMM2 AN A VSS VSS nmos_rvt l=20n nfin=2",
        "NMM0 Y AN VDD VDD pmos_rvt l=20n nfin=6",
        "NMM1 AN A VDD VDD pmos_rvt l=20n nfin=2",
        ".ends gc_code_driver"]


def test_driver_subcircuit_from_the_kit():
    text = spice.driver_subcircuit(spice.pdk_root() / spice.CELL_FILE)
    devices = [line.split() for line in text.splitlines() if line.startswith("N")]
    assert text.startswith(f".subckt {spice.KIT_STAGE} A VDD VSS Y")
    assert sorted(d[5] for d in devices) == ["nmos_rvt", "pmos_rvt"]
    assert [d[-1] for d in devices] == ["nfin=6", "nfin=6"]


def driver_levels(tmp_path, level):
    """Operating point of one code driver from the kit at 0.7 V with its input at level."""
    models = spice.pdk_root() / "asap7/models/ngspice/7nm_TT.pm"
    (tmp_path / ".spiceinit").write_text(f"osdi {spice.pdk_root() / spice.OSDI_FILE}\n")
    deck = tmp_path / "driver.sp"
    deck.write_text(f"""code driver
.include {models}
{spice.driver_pair(spice.pdk_root() / spice.CELL_FILE)}
vdd vdd_code 0 0.7
vin bit_in 0 {level}
{spice.code_driver("bit", "bit_in")}
cload bit 0 1f
.control
op
print v(bit)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True)
    match = re.search(r"^v\(bit\)\s*=\s*(\S+)", result.stdout, re.M)
    assert result.returncode == 0 and match, result.stdout[-2000:]
    return float(match.group(1))


def test_code_driver_passes_the_bit_through_the_kit_stage(tmp_path):
    low = driver_levels(tmp_path, 0)
    high = driver_levels(tmp_path, 0.7)
    assert abs(low) < 0.01 and abs(high - 0.7) < 0.01


def test_driver_pair_inverts_ahead_of_the_kit_stage(tmp_path):
    path = tmp_path / "cells.cdl"
    path.write_text(BUFFER.replace("INVx1_TEST", spice.KIT_DRIVER))
    lines = spice.driver_pair(path).splitlines()
    assert lines[0] == f".subckt {spice.KIT_STAGE} A VDD VSS Y"
    assert lines[-4:] == [f".subckt {spice.DRIVER} A VDD VSS Y",
                          "bpre a_n VSS v=v(VDD,VSS)-v(A,VSS)",
                          f"xstage a_n VDD VSS Y {spice.KIT_STAGE}",
                          f".ends {spice.DRIVER}"]


def test_driver_subcircuit_missing_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.driver_subcircuit(tmp_path / "none.cdl", "BUFx2_TEST")


@pytest.mark.parametrize("text", [
    "",
    BUFFER.replace("BUFx2_TEST", "BUFx4_TEST"),
    BUFFER[:BUFFER.rindex(".ENDS")],
    BUFFER.replace("BUFx2_TEST A VDD VSS Y", "BUFx2_TEST Y A VDD VSS"),
    BUFFER.replace("MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2", "MM2 AN A VSS"),
    BUFFER.replace("MM2 AN A VSS VSS nmos_rvt w=54.0n l=20n nfin=2", "RR2 AN A 100"),
    BUFFER.replace("nfin=6\nMM2", "\nMM2"),
    "\n".join(line for line in BUFFER.splitlines() if not line.startswith("M")),
])
def test_driver_subcircuit_garbled_file_raises(tmp_path, text):
    path = tmp_path / "cells.cdl"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.driver_subcircuit(path, "BUFx2_TEST")


# Check the kit root and the header

def test_missing_pdk_root_raises(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.pdk_root()
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.write_spiceinit(tmp_path)


def test_header_adds_driver_and_its_own_supply(monkeypatch, tmp_path):
    kit = tmp_path / "kit"
    (kit / spice.CELL_FILE).parent.mkdir(parents=True)
    (kit / spice.CELL_FILE).write_text(BUFFER.replace("INVx1_TEST", spice.KIT_DRIVER)
                                       .replace("BUFx2_TEST", spice.LOGIC_INPUT_CELL))
    for name in ("HEADER", "NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name))
    settings = {"CORNER": "ss", "PROCESS": "ss", "VDD": "0.665", "TEMP": "100",
                "RSPREAD": "1.2", "CSPREAD": "1.2", "CWIRE": "1.5e-16"}
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    lines = spice.header().splitlines()
    driver = tmp_path / "run" / "gc_code_driver.sp"
    assert lines[-2:] == [f".include {driver}", "vcode_supply vdd_code 0 0.665"]
    assert ".subckt gc_code_driver A VDD VSS Y" in driver.read_text()
    assert ".subckt gc_logic_input A VDD VSS Y" in driver.read_text()

    # A kit without the logic's input cell fails
    (kit / spice.CELL_FILE).write_text(BUFFER.replace("INVx1_TEST", spice.KIT_DRIVER))
    with pytest.raises(spice.SimulationError, match=spice.LOGIC_INPUT_CELL):
        spice.header()


def test_logic_load_line():
    assert spice.logic_load("fb_count") == "xin_fb_count fb_count vdd_code 0 fb_count_logic gc_logic_input"


# Check ngspice's start file

def test_spiceinit_is_written_whole_and_replaces_a_stale_one(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    (tmp_path / ".spiceinit").write_text("set num_threads=8\n")
    spice.write_spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert text.splitlines() == ["set num_threads=1", "set ng_nomodcheck",
                                 "osdi /kit/asap7/models/osdi/bsimcmg.osdi"]
    spice.write_spiceinit(tmp_path)
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]
