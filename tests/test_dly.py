"""Tests of the delay line bench's decks and comparison"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dly  # noqa: E402
import spice  # noqa: E402

ENV = {"corner": "tt", "vdd": 0.7, "temp": 25.0, "rspread": 1.0, "cspread": 1.0,
       "cwire": 1.5e-16}


@pytest.fixture
def stub_header(monkeypatch):
    monkeypatch.setattr(dly.spice, "header", lambda: "* header\n")


# Check the decks

def test_deck_from_rest_takes_operating_point_and_early_edge(stub_header):
    text = dly.deck(ENV, [127, 128])
    assert "foreach code 127 128" in text
    assert "optran 1 1 1 5p 2n 0" in text
    assert "tran 1p 230p 0 1p" in text
    assert "uic" not in text
    assert "stop when v(ref_dly) > 0.63" in text
    assert "pulse(0 0.7 20p 31.25p 31.25p 1n 2n)" in text
    assert "trig v(ref_pd) val=0.35 td=10p rise=1 targ v(ref_dly) val=0.35 td=10p" in text


def test_deck_from_zero_starts_late_without_operating_point(stub_header):
    text = dly.deck(ENV, [255, 256], dly.SETTLED_EDGE_PS, from_rest=False)
    assert "tran 1p 660p uic" in text
    assert "optran" not in text
    assert "stop when" not in text
    assert "pulse(0 0.7 450p" in text
    assert "td=440p rise=1" in text


def test_every_bit_goes_through_a_kit_driver(stub_header):
    text = dly.deck(ENV, [0])
    for k in range(dly.BITS):
        assert f"xdrv_trim{k} trim{k}_in vdd_code 0 trim{k} gc_code_driver" in text
    assert "xdut ref_pd ref_dly trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd 0" in text


def block_lines(path, names):
    """Element lines of a subcircuit file by name, comments cut and vss read as ground."""
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split(" $")[0].split()
        if fields and fields[0] in names:
            found[fields[0]] = ["0" if field == "vss" else field for field in fields]
    return found


def test_reference_branch_is_a_copy_of_gc_refbuf(stub_header):
    names = ("Npb", "Nnb", "Rpd", "Cpd", "Npp", "Nnp", "Npa", "Nna", "Npl", "Nnl")
    block = block_lines(ROOT / "blocks" / "gc_refbuf.sp", names)
    deck = {line.split()[0]: line.split() for line in dly.deck(ENV, [0]).splitlines()
            if line.split() and line.split()[0] in names}
    assert sorted(block) == sorted(names)
    assert deck == block


# Check the measure readout

def test_delays_in_code_order():
    values = {"delay_128": 67.15, "delay_127": 67.05}
    assert dly.delays_of(values, [127, 128]) == [67.05, 67.15]


def test_missing_delay_raises():
    with pytest.raises(spice.SimulationError, match="delay_128"):
        dly.delays_of({"delay_127": 67.05}, [127, 128])


# Check the comparison of the two starts

def test_difference_known_answer():
    gap, index = dly.differences([53.61, 67.05, 107.334], [53.61, 67.05, 107.324])
    assert gap == pytest.approx(0.010, abs=1e-9)
    assert index == 2


@pytest.mark.parametrize("first, second", [(0.02, -0.05), (-0.05, 0.02)])
def test_difference_picks_largest_magnitude_in_either_order(first, second):
    gap, index = dly.differences([1.0 + first, 2.0 + second], [1.0, 2.0])
    assert gap == pytest.approx(0.05, abs=1e-9)
    assert index == (1 if second == -0.05 else 0)


@pytest.mark.parametrize("fast, slow", [([], []), ([1.0, 2.0], [1.0])])
def test_difference_of_unmatched_lists_raises(fast, slow):
    with pytest.raises(spice.SimulationError):
        dly.differences(fast, slow)


# Check the chunk fallback without the shunt

def test_a_chunk_that_stalls_with_the_shunt_runs_again_without_it(stub_header, monkeypatch, capsys):
    runs = []

    def run(name, text):
        runs.append((name, "rshunt" in text))
        if name.endswith("_plain"):
            return {f"delay_{code}": 50.0 + code * 0.1 for code in range(dly.CODES)}
        if name == "dly_codes_0":
            raise spice.SimulationError(f"{name}: 'Timestep too small' in {name}.log")
        return {f"delay_{code}": 50.0 + code * 0.1 for code in range(dly.CODES)}

    monkeypatch.setattr(dly.spice, "run", run)
    monkeypatch.setattr(dly.spice, "corner", lambda: ENV)
    monkeypatch.setattr(dly.spice, "workdir", lambda: Path("/tmp"))
    monkeypatch.setattr(dly, "WORKERS", 1)
    dly.body()
    assert ("dly_codes_0", True) in runs and ("dly_codes_0_plain", False) in runs
    assert all(shunt for name, shunt in runs if not name.endswith("_plain"))


def test_a_chunk_that_fails_otherwise_still_fails(stub_header, monkeypatch):
    def run(name, text):
        raise spice.SimulationError(f"{name}: no operating point")

    monkeypatch.setattr(dly.spice, "run", run)
    monkeypatch.setattr(dly.spice, "corner", lambda: ENV)
    monkeypatch.setattr(dly, "WORKERS", 1)
    with pytest.raises(spice.SimulationError, match="operating point"):
        dly.body()
