"""Tests that the logic and the analog top level join pin for pin"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CTRL = ROOT / "rtl" / "gc_ctrl.sv"
MDLL = ROOT / "blocks" / "gc_mdll.sp"

# gc_ctrl pins that the chip drives or reads, not gc_mdll
CHIP_INPUTS = {"rst", "reg_write", "reg_addr", "reg_wdata"}
CHIP_OUTPUTS = {"reg_rdata", "state", "locked", "cal_fail", "settled"}


def module_ports(text, module):
    """Direction and width of each port of an ANSI-style SystemVerilog module header."""
    match = re.search(r"\bmodule\s+" + re.escape(module) + r"\b(.*?)\);", text, re.S)
    if not match:
        raise ValueError(f"no module {module}")
    header = re.sub(r"//[^\n]*", "", match.group(1))
    ports = {}
    pattern = (r"\b(input|output)\s+(?:logic|wire|bit)?\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?"
               r"\s*(\w+)")
    for direction, high, low, name in re.findall(pattern, header):
        width = int(high) - int(low) + 1 if high else 1
        if width < 1:
            raise ValueError(f"{module}.{name} has a descending range")
        ports[name] = (direction, width)
    if not ports:
        raise ValueError(f"module {module} has no ports that can be read")
    return ports


def spice_lines(text):
    """Lines of a SPICE file with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(text, cell):
    """Pins of a subcircuit and the nets on its instance lines."""
    lines = spice_lines(text)
    opened = [i for i, line in enumerate(lines)
              if re.match(r"\.subckt\s+" + re.escape(cell) + r"\s", line, re.I)]
    if len(opened) != 1:
        raise ValueError(f"{len(opened)} subcircuits named {cell}")
    start = opened[0]
    ends = [i for i in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)]
    if not ends:
        raise ValueError(f"{cell} has no .ends")
    pins = lines[start].split()[2:]
    instances = [line.split()[1:-1] for line in lines[start + 1:ends[0]]
                 if line[:1] in "xX"]
    return pins, {net for nets in instances for net in nets}


def bit_names(name, width):
    return [name] if width == 1 else [f"{name}{bit}" for bit in range(width)]


def unjoined(ctrl_text, mdll_text, direction, chip_side):
    """gc_ctrl pins of one direction that the analog side should carry but gc_mdll lacks.

    A pin is joined when every bit is a pin of gc_mdll and some block inside gc_mdll is
    connected to it.
    """
    ports = module_ports(ctrl_text, "gc_ctrl")
    stale = sorted(chip_side - {name for name, (way, _) in ports.items() if way == direction})
    if stale:
        raise ValueError(f"not {direction}s of gc_ctrl: " + ", ".join(stale))
    pins, nets = subckt(mdll_text, "gc_mdll")
    missing = []
    for name, (way, width) in ports.items():
        if way != direction or name in chip_side:
            continue
        if any(bit not in pins or bit not in nets for bit in bit_names(name, width)):
            missing.append(name)
    return missing


# Check the shipped logic and top level

def test_every_analog_input_of_the_logic_is_a_top_level_pin():
    assert unjoined(CTRL.read_text(), MDLL.read_text(), "input", CHIP_INPUTS) == []


def test_every_code_of_the_logic_is_a_top_level_pin():
    assert unjoined(CTRL.read_text(), MDLL.read_text(), "output", CHIP_OUTPUTS) == []


# Check the check on small texts

CTRL_TEXT = """module gc_ctrl #(
  parameter bit WARM_START = 1'b0
) (
  input  logic        lck,
  input  logic        rst,
  input  logic        fb_div,  // counted
  input  logic [1:0]  reg_addr,
  output logic [2:0]  band,
  output logic        locked
);
endmodule
"""

MDLL_TEXT = """* top
.subckt gc_mdll lck band0 band1
+ band2 fb_div vdd vss
xa lck fb_div vdd vss gc_a
xb band0 band1 band2 vdd vss gc_b
.ends gc_mdll
"""


def test_ports_read_with_widths():
    ports = module_ports(CTRL_TEXT, "gc_ctrl")
    assert ports == {"lck": ("input", 1), "rst": ("input", 1), "fb_div": ("input", 1),
                     "reg_addr": ("input", 2), "band": ("output", 3), "locked": ("output", 1)}


def test_joined_top_level_passes():
    assert unjoined(CTRL_TEXT, MDLL_TEXT, "input", {"rst", "reg_addr"}) == []
    assert unjoined(CTRL_TEXT, MDLL_TEXT, "output", {"locked"}) == []


def test_internal_net_is_not_a_pin():
    text = MDLL_TEXT.replace("+ band2 fb_div vdd vss", "+ band2 vdd vss")
    assert unjoined(CTRL_TEXT, text, "input", {"rst", "reg_addr"}) == ["fb_div"]


def test_pin_that_no_block_uses_is_not_joined():
    text = MDLL_TEXT.replace("xa lck fb_div vdd vss gc_a", "xa lck vdd vss gc_a")
    assert unjoined(CTRL_TEXT, text, "input", {"rst", "reg_addr"}) == ["fb_div"]


def test_missing_bit_of_a_code_is_found():
    text = MDLL_TEXT.replace("+ band2 fb_div", "+ fb_div")
    assert unjoined(CTRL_TEXT, text, "output", {"locked"}) == ["band"]


def test_stale_chip_side_name_fails():
    with pytest.raises(ValueError):
        unjoined(CTRL_TEXT, MDLL_TEXT, "input", {"rst", "reg_addr", "reg_write"})


@pytest.mark.parametrize("ctrl, mdll", [
    ("", MDLL_TEXT),
    ("module gc_ctrl ();\nendmodule\n", MDLL_TEXT),
    (CTRL_TEXT, ""),
    (CTRL_TEXT, MDLL_TEXT.replace(".ends gc_mdll", "")),
    (CTRL_TEXT, "+ lck\n" + MDLL_TEXT),
])
def test_missing_or_garbled_input_fails(ctrl, mdll):
    with pytest.raises(ValueError):
        unjoined(ctrl, mdll, "input", {"rst", "reg_addr"})
