"""gc_dly delay line code sweep"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BITS = 9
CODES = 1 << BITS
EDGE_PS = 50.0


def deck(env):
    vdd = env["vdd"]
    half = f"{vdd / 2:.6g}"
    trims = " ".join(f"trim{k}" for k in range(BITS))
    sources = "\n".join(f"vtrim{k} trim{k} 0 0" for k in range(BITS))
    return f"""gc_dly code sweep
{spice.header()}
vsupply vdd 0 {vdd}

* reference behind 200 ohm
vref src 0 pulse(0 {vdd} {EDGE_PS}p 31.25p 31.25p 1n 2n)
rref src ref 200

* copy of gc_refbuf's ref_pd stage, with its neighbours on ref
Npp ref_pd ref vdd vdd pmos_lvt l=20n nfin=4
Nnp ref_pd ref 0 0 nmos_lvt l=20n nfin=4
Npd inj_d1 ref vdd vdd pmos_lvt l=20n nfin=2
Nnd inj_d1 ref 0 0 nmos_lvt l=20n nfin=2
Npl lck ref vdd vdd pmos_lvt l=20n nfin=2
Nnl lck ref 0 0 nmos_lvt l=20n nfin=2
clck lck 0 0.5f

* trim levels
{sources}

xdut ref_pd ref_dly {trims} vdd 0 gc_dly

* gc_bbpd clock pin
* Its four one-fin latch gates (two of each type) are stood in for by a second 2/2 inverter.
Nlp clk_n ref_dly vdd vdd pmos_lvt l=20n nfin=2
Nln clk_n ref_dly 0 0 nmos_lvt l=20n nfin=2
Ngp latch_g ref_dly vdd vdd pmos_lvt l=20n nfin=2
Ngn latch_g ref_dly 0 0 nmos_lvt l=20n nfin=2

* block-to-block wires
cw_ref_pd ref_pd 0 {4 * env["cwire"] * env["cspread"]:.6g}
cw_ref_dly ref_dly 0 {4 * env["cwire"] * env["cspread"]:.6g}

.option method=trap
.tran 1p 260p

.control
let code = 0
while code < {CODES}
  let k = 0
  while k < {BITS}
    let level = {vdd} * (floor(code / 2^k) - 2 * floor(code / 2^(k + 1)))
    alter vtrim$&k dc = $&level
    let k = k + 1
  end
  tran 1p 260p
  meas tran rise_delay trig v(ref_pd) val={half} fall=1 targ v(ref_dly) val={half} rise=1
  let delay_ps = rise_delay * 1e12
  echo "delay_$&code = $&delay_ps"
  destroy all
  let code = code + 1
end
.endc
.end
"""


def figures(delays):
    """Range, largest step and count of non-increasing steps of a code table."""
    if len(delays) < 2:
        raise spice.SimulationError("delay table holds fewer than two codes")
    steps = [b - a for a, b in zip(delays, delays[1:])]
    return {
        "range_ps": delays[-1] - delays[0],
        "step_max_ps": max(abs(s) for s in steps),
        "nonmonotonic_steps": sum(1 for s in steps if s <= 0),
    }


def selftest():
    # linear table
    result = figures([0.1 * k for k in range(CODES)])
    assert abs(result["range_ps"] - 51.1) < 1e-9
    assert abs(result["step_max_ps"] - 0.1) < 1e-9
    assert result["nonmonotonic_steps"] == 0

    # one large step, placed early and late
    for where in (3, CODES - 2):
        table = [0.1 * k + (0.4 if k > where else 0.0) for k in range(CODES)]
        assert abs(figures(table)["step_max_ps"] - 0.5) < 1e-9

    # one step back, counted and sized by magnitude
    table = [0.1 * k - (0.7 if k >= 200 else 0.0) for k in range(CODES)]
    result = figures(table)
    assert result["nonmonotonic_steps"] == 1
    assert abs(result["step_max_ps"] - 0.6) < 1e-9

    # falling table has a negative range
    assert figures([1.0, 0.5])["range_ps"] < 0

    # short table fails
    try:
        figures([1.0])
    except spice.SimulationError:
        pass
    else:
        raise AssertionError("a one-code table was accepted")
    print("selftest passed")


def body():
    env = spice.corner()
    spice.progress(f"corner {env['corner']}, vdd {env['vdd']} V, temp {env['temp']} C")

    # sweep every code in one ngspice run
    spice.progress(f"sweeping {CODES} trim codes")
    values = spice.run("dly_sweep", deck(env), timeout=900)
    delays = [spice.need(values, f"delay_{code}") for code in range(CODES)]
    spice.progress(f"delay at code 0 is {delays[0]:.3f} ps, at code {CODES - 1} {delays[-1]:.3f} ps")

    # keep the table for the model
    table = spice.workdir() / "dly_table.csv"
    table.write_text("code,delay_ps\n" + "".join(f"{c},{d:.5f}\n" for c, d in enumerate(delays)))
    spice.progress(f"table written to {table}")

    result = figures(delays)
    for name in ("range_ps", "step_max_ps", "nonmonotonic_steps"):
        spice.figure(name, result[name])


if __name__ == "__main__":
    if sys.argv[1:] == ["--selftest"]:
        selftest()
    else:
        spice.main(body)
