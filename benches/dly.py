"""gc_dly delay line code sweep"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BITS = 9
CODES = 1 << BITS
CHUNK = 64
WORKERS = 2
EDGE_PS = 20.0
STOP_PS = 230.0
SETTLED_EDGE_PS = 450.0
SAMPLE_CODES = (0, 1, 63, 64, 127, 128, 255, 256, 383, 384, 510, 511)


def common(env, shunt=True):
    """Reference branch, delay line and clock pin load, without the code or the edge."""
    wire = env["cwire"] * env["cspread"]
    return f"""{spice.header()}
vsupply vdd 0 {env["vdd"]}

* copy of gc_refbuf's ref_pd branch, with its neighbours on ref
Npb pd_b ref vdd vdd pmos_lvt l=20n nfin=16
Nnb pd_b ref 0 0 nmos_lvt l=20n nfin=16
Rpd pd_b pd_c {{9000*rspread}}
Cpd pd_c 0 {{0.75f*cspread}}
Npp ref_pd pd_c vdd vdd pmos_lvt l=20n nfin=16
Nnp ref_pd pd_c 0 0 nmos_lvt l=20n nfin=16
Npa inj_a ref vdd vdd pmos_lvt l=20n nfin=24
Nna inj_a ref 0 0 nmos_lvt l=20n nfin=24
Npl lck ref vdd vdd pmos_lvt l=20n nfin=2
Nnl lck ref 0 0 nmos_lvt l=20n nfin=2
clck lck 0 0.5f

* trim code through the kit's logic drivers
{spice.code_sources("trim", 0, BITS, env["vdd"])}

xdut ref_pd ref_dly {" ".join(f"trim{k}" for k in range(BITS))} vdd 0 gc_dly

* gc_bbpd clock pin
* Its four one-fin latch gates (two of each type) are stood in for by a second 2/2 inverter.
Nlp clk_n ref_dly vdd vdd pmos_lvt l=20n nfin=2
Nln clk_n ref_dly 0 0 nmos_lvt l=20n nfin=2
Ngp latch_g ref_dly vdd vdd pmos_lvt l=20n nfin=2
Ngn latch_g ref_dly 0 0 nmos_lvt l=20n nfin=2

* wire loads
cw_ref_pd ref_pd 0 {4 * wire:.6g}
cw_ref_dly ref_dly 0 {4 * wire:.6g}
cw_ref ref 0 {wire:.6g}
cw_pd_b pd_b 0 {wire:.6g}
cw_pd_c pd_c 0 {wire:.6g}
cw_inj_a inj_a 0 {wire:.6g}
cw_clk_n clk_n 0 {wire:.6g}
cw_latch_g latch_g 0 {wire:.6g}

* A tighter reltol than the default keeps solver noise out of the 0.1 ps steps. With KLU,
* 1e-4 gives the same delays as 1e-5 to 0.001 ps.
.option method=trap reltol=1e-4 klu{" rshunt=1e12" if shunt else ""}
"""


def deck(env, codes, edge_ps=EDGE_PS, from_rest=True, shunt=True):
    """One transient per code with one reference edge, each from an operating point or zero."""
    vdd = env["vdd"]
    half = f"{vdd / 2:.6g}"
    stop = edge_ps + STOP_PS - EDGE_PS
    start = f"tran 1p {stop:g}p 0 1p" if from_rest else f"tran 1p {stop:g}p uic"

    # Newton and gmin stepping fail at a few codes behind the drivers, so a short transient
    # in 5 ps steps finds those operating points. A run from rest ends once ref_dly is high.
    # A run from zero must not, because ref_dly glitches high at power-up.
    setup = f"optran 1 1 1 5p 2n 0\nstop when v(ref_dly) > {0.9 * vdd:.6g}\n" if from_rest else ""
    return f"""gc_dly code sweep
{common(env, shunt)}
* reference, 25 ps edges behind 200 ohm
vref src 0 pulse(0 {vdd} {edge_ps:g}p 31.25p 31.25p 1n 2n)
rref src ref 200

.control
save v(ref_pd) v(ref_dly)
{setup}
foreach code {" ".join(str(c) for c in codes)}
  let k = 0
  while k < {BITS}
    let level = {vdd} * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
    alter vtrim$&k dc = $&level
    let k = k + 1
  end
  {start}
  meas tran rise_$code trig v(ref_pd) val={half} td={edge_ps - 10:g}p rise=1 targ v(ref_dly) val={half} td={edge_ps - 10:g}p rise=1
  let delay_ps = rise_$code * 1e12
  echo "delay_$code = $&delay_ps"
  destroy all
end
.endc
.end
"""


def delays_of(values, codes):
    """Delays in ps of the given codes from a run's measures; each must be present."""
    return [spice.need(values, f"delay_{code}") for code in codes]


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


def differences(fast, slow):
    """Largest absolute difference between two delay lists of the same codes, and its index."""
    if not fast or len(fast) != len(slow):
        raise spice.SimulationError("delay lists are empty or of different lengths")
    gaps = [abs(a - b) for a, b in zip(fast, slow)]
    worst = max(range(len(gaps)), key=gaps.__getitem__)
    return gaps[worst], worst


def body():
    started = time.monotonic()
    env = spice.corner()
    spice.progress(f"corner {env['corner']}, vdd {env['vdd']} V, temp {env['temp']} C")

    # sweep the codes in chunks side by side
    # Without the 1 Tohm shunt, code 30 at ss, 0 C and 0.665 V crawled at 4 fs steps from its
    # operating point. With it, a chunk at ff stopped with "Timestep too small", so a chunk that
    # stops that way runs again without the shunt.
    def chunk(first):
        codes = range(first, first + CHUNK)
        try:
            values = spice.run(f"dly_codes_{first}", deck(env, codes))
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            spice.progress(f"codes {first} to {codes[-1]}: stalled with the shunt, run without it")
            values = spice.run(f"dly_codes_{first}_plain", deck(env, codes, shunt=False))
        found = delays_of(values, codes)
        spice.progress(f"codes {first} to {codes[-1]}: {found[0]:.3f} to {found[-1]:.3f} ps")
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
    spice.figure("bench_minutes", (time.monotonic() - started) / 60, 3)


def compare():
    """Delays of the sample codes from rest against runs started from zero with a late edge."""
    env = spice.corner()
    spice.progress(f"corner {env['corner']}: sample codes from rest and from zero")
    with ThreadPoolExecutor(WORKERS) as pool:
        rest, zero = pool.map(
            lambda job: delays_of(spice.run(job[0], job[1]), SAMPLE_CODES),
            [("dly_sample_rest", deck(env, SAMPLE_CODES)),
             ("dly_sample_zero", deck(env, SAMPLE_CODES, SETTLED_EDGE_PS, from_rest=False))])
    for code, a, b in zip(SAMPLE_CODES, rest, zero):
        spice.progress(f"code {code}: {a:.4f} ps from rest, {b:.4f} ps from zero, {a - b:+.4f} ps")
    gap, index = differences(rest, zero)
    spice.progress(f"largest difference at code {SAMPLE_CODES[index]}")
    spice.figure("sample_difference_ps", gap, 4)


if __name__ == "__main__":
    spice.main(compare if sys.argv[1:] == ["compare"] else body)
