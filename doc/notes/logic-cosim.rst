Logic co-simulation in ngspice
==============================

The closed-loop bench runs the real logic inside ngspice through the d_cosim code model, with
Icarus Verilog as the digital simulator (the ivlng library). benches/loop_logic.sv wraps gc_ctrl
for this purpose. It sets WARM_START, so the logic starts at INJECT from the presets and runs
TRIM and then TRACK (logic-sequencer.rst). The register port is idle. adc_bridge instances
turn lck, the detector outputs and gc_mdll's fb_div into digital inputs, and dac_bridge
instances turn the codes back into full-swing levels for the analog blocks.

Wrapper ports
-------------

=============  =====  =================================================
Port           Bits   Contents, most significant first
=============  =====  =================================================
digital_in     5      lck, bb_early, apd_early, rst, fb_div
codes          26     fine[11:0], trim[8:0], band[4:0]
status         7      n[4:0], inj_en, settled
=============  =====  =================================================

d_cosim maps the nodes of an instance to the port bits in declaration order, most significant
bit first, so the 33 output nodes are listed as fine11 to fine0, trim8 to trim0, band4 to band0,
n4 to n0, inj_en and settled. The outputs are split over two ports because the ivlng library
carries at most 32 bits a port.

==============  ===================  =========================================
Parameter       Default              Meaning
==============  ===================  =========================================
BAND_PRESET     16                   band after reset
FINE_PRESET     2048                 fine after reset
TRIM_PRESET     256                  trim after reset
N               16                   division ratio sent to the divider
LOG_FILE        "loop_logic.log"     log file, relative to the ngspice folder
==============  ===================  =========================================

Building
--------

Set the parameters with -P when you compile, and write the .vvp into the run folder from which
ngspice is started, because the .model line names it relative to that folder::

   iverilog -g2012 -s loop_logic -o RUN/loop_logic.vvp \
       -P loop_logic.BAND_PRESET=16 -P loop_logic.FINE_PRESET=2048 \
       -P loop_logic.TRIM_PRESET=256 -P loop_logic.N=16 \
       -P 'loop_logic.LOG_FILE="loop_logic.log"' \
       benches/loop_logic.sv rtl/*.sv

The log name can also be given at run time as a plusarg written "+log+NAME" in sim_args. The
usual "+log=NAME" form cannot be used, because ngspice reads "=" inside a .model string as a
parameter expression.

Deck lines
----------

These lines connect the wrapper in a deck. Digital nodes carry the suffix _d, and the analog
nodes keep the block port names. Every bridge delay and ramp is set explicitly, because XSPICE
defaults to 1 ns::

   ato_logic [lck bb_early apd_early rst] [lck_d bb_early_d apd_early_d rst_d] to_logic
   .model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

   alogic [lck_d bb_early_d apd_early_d rst_d]
   + [fine11_d fine10_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
   + trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
   + band4_d band3_d band2_d band1_d band0_d
   + n4_d n3_d n2_d n1_d n0_d inj_en_d settled_d] gc_logic
   .model gc_logic d_cosim(simulation="ivlng" sim_args=["loop_logic.vvp"] delay=1p)

   ato_levels
   + [fine11_d fine10_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
   + trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
   + band4_d band3_d band2_d band1_d band0_d
   + n4_d n3_d n2_d n1_d n0_d inj_en_d settled_d]
   + [fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
   + trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
   + band4 band3 band2 band1 band0
   + n4 n3 n2 n1 n0 inj_en settled] to_levels
   .model to_levels dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

Use the corner's vdd in both bridge models, so that the threshold and the code levels follow the
supply.

Timing and start-up
-------------------

A code changes 12.5 ps after lck crosses vdd/2. That is 1 ps in adc_bridge, 1 ps in d_cosim and
half of the 20 ps dac_bridge ramp, counted in the 1 ps tick of the wrapper's timescale.

d_cosim starts its outputs at 0, so every code is 0 at the operating point. When rst is high at
time zero, the logic is reset at once and the codes reach their presets within 22 ps. Hold rst
high from time zero and release it before the first rising edge of lck. inj_en then goes high at
that edge.

Log file
--------

The wrapper writes one line at every rising edge of lck, 1 ps after the edge, once the registers
hold their new values. The first line is a header that starts with "#".

=================  ===========================================================
Column             Contents
=================  ===========================================================
time_ps            time of the lck edge at the logic, in ps
bb_early           decision sampled at the edge
apd_early          decision sampled at the edge
fine               fine code after the edge
fine_integrator    loop filter integrator in LSB, with its three fractional bits
trim               trim code after the edge
trim_accumulator   signed realignment accumulator
reversals          reversal count
gear               0 for the wide gear (L = 4), 1 for the narrow gear (L = 16)
settled            1 when trim is settled
=================  ===========================================================

Smoke test
----------

tests/cosim/smoke.sp drives the wrapper with a 250 MHz lck, a reset pulse, and bb_early and
apd_early from PWL sources, and reads the codes back through the bridges. To run it::

   python3 tests/cosim/smoke.py --build build/cosim

The script compiles the wrapper with distinct presets (band 9, fine 2050, trim 300), runs
ngspice with one thread in the build folder, and checks the log and the analog codes. It prints
one line a check and exits non-zero when any check fails.

==========================================  ======================================
Check                                       Result (ngspice 45, Icarus 13.0)
==========================================  ======================================
log lines at the 40 lck edges               pass, within 15 ps of the clock edge
fine integrator 1/8 LSB toward bb_early     pass
trim steps, reversals and gear change       pass (down 3, up 4, down 1, narrow at
                                            the second reversal)
analog codes equal the logic after edges    pass for fine and trim
codes start at their presets                pass
band and n held, inj_en at the first edge   pass
code change after the lck edge              12.5 ps for all 14 changes
wall time                                   about 6 s
==========================================  ======================================
