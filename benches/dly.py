"""gc_dly delay line code sweep"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BITS = 9
CODES = 1 << BITS
CHUNK = 64
WORKERS = 2
REF_EDGE_PS = 450.0
STOP_PS = 650.0


def deck(env, codes):
    vdd = env["vdd"]
    half = f"{vdd / 2:.6g}"
    trims = " ".join(f"trim{k}" for k in range(BITS))
    return f"""gc_dly code sweep
{spice.header()}
vsupply vdd 0 {vdd}

* reference, 25 ps edges behind 200 ohm
vref src 0 pulse(0 {vdd} {REF_EDGE_PS:g}p 31.25p 31.25p 1n 2n)
rref src ref 200

* copy of gc_refbuf's ref_pd branch, with its neighbours on ref
Npb pd_b ref vdd vdd pmos_lvt l=20n nfin=2
Nnb pd_b ref 0 0 nmos_lvt l=20n nfin=2
Npp ref_pd pd_b vdd vdd pmos_lvt l=20n nfin=3
Nnp ref_pd pd_b 0 0 nmos_lvt l=20n nfin=3
Npa inj_a ref vdd vdd pmos_lvt l=20n nfin=24
Nna inj_a ref 0 0 nmos_lvt l=20n nfin=24
Npl lck ref vdd vdd pmos_lvt l=20n nfin=2
Nnl lck ref 0 0 nmos_lvt l=20n nfin=2
clck lck 0 0.5f

* trim code through the kit's logic drivers
{spice.code_sources("trim", 0, BITS, vdd)}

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

* A tighter reltol than the default keeps solver noise out of the 0.1 ps steps. With KLU,
* 1e-4 gives the same delays as 1e-5 to 0.001 ps.
.option method=trap reltol=1e-4 klu

* Start every code from zero without an operating point, because the operating point fails at
* some codes and at others leaves a state from which the transient stalls. The edge comes once
* y has settled from the loads' kick at power-up (8 time constants at ss).
.control
foreach code {" ".join(str(c) for c in codes)}
  let k = 0
  while k < {BITS}
    let level = {vdd} * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
    alter vtrim$&k dc = $&level
    let k = k + 1
  end
  tran 1p {STOP_PS:g}p uic
  meas tran rise_$code trig v(ref_pd) val={half} td={REF_EDGE_PS - 50:g}p rise=1 targ v(ref_dly) val={half} td={REF_EDGE_PS - 50:g}p rise=1
  let delay_ps = rise_$code * 1e12
  echo "delay_$code = $&delay_ps"
  destroy all
end
.endc
.end
"""


def figures(delays):
    """Range, largest step, monotonicity and code-0 delay of a code table."""
    if len(delays) < 2:
        raise spice.SimulationError("delay table holds fewer than two codes")
    steps = [b - a for a, b in zip(delays, delays[1:])]
    worst = max(range(len(steps)), key=lambda code: abs(steps[code]))
    backward = sum(1 for s in steps if s <= 0)
    return {
        "range_ps": delays[-1] - delays[0],
        "step_max_ps": abs(steps[worst]),
        "step_max_code": worst,
        "nonmonotonic_steps": backward,
        "monotonic": 1 if backward == 0 else 0,
        "delay0_ps": delays[0],
    }


def body():
    env = spice.corner()
    spice.progress(f"corner {env['corner']}, vdd {env['vdd']} V, temp {env['temp']} C")

    # sweep the codes in chunks side by side
    def chunk(first):
        last = first + CHUNK - 1
        values = spice.run(f"dly_codes_{first}", deck(env, range(first, last + 1)))
        found = [spice.need(values, f"delay_{code}") for code in range(first, last + 1)]
        spice.progress(f"codes {first} to {last}: {found[0]:.3f} to {found[-1]:.3f} ps")
        return found

    delays = []
    with ThreadPoolExecutor(WORKERS) as pool:
        for found in pool.map(chunk, range(0, CODES, CHUNK)):
            delays += found

    # keep the table for the model
    table = spice.workdir() / "dly_table.csv"
    table.write_text("code,delay_ps\n" + "".join(f"{c},{d:.5f}\n" for c, d in enumerate(delays)))
    spice.progress(f"table written to {table}")

    result = figures(delays)
    code = result["step_max_code"]
    spice.progress(f"largest step between codes {code} and {code + 1}, "
                   f"{result['nonmonotonic_steps']} steps not rising")
    for name in ("range_ps", "step_max_ps", "monotonic", "delay0_ps"):
        spice.figure(name, result[name])


if __name__ == "__main__":
    spice.main(body)
