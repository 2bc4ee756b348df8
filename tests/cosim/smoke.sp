* gc_ctrl co-simulation smoke test

.param vdd=0.7
.param half={vdd/2}

* Drive clock, reset and decisions
vlck lck 0 pulse(0 {vdd} 2n 25p 25p 1.975n 4n)
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.025n 0)
vbb bb_early 0 pwl(0 {vdd} 80n {vdd} 80.025n 0)
vapd apd_early 0 pwl(0 {vdd} 48n {vdd} 48.025n 0 120n 0 120.025n {vdd})
vfb_div fb_div 0 pulse(0 {vdd} 3n 25p 25p 1.6n 4n)

* Convert levels for the logic
ato_logic [lck bb_early apd_early rst fb_div] [lck_d bb_early_d apd_early_d rst_d fb_div_d] to_logic
.model to_logic adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)

* Run the logic
alogic [lck_d bb_early_d apd_early_d rst_d fb_div_d]
+ [fine11_d fine10_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ band4_d band3_d band2_d band1_d band0_d
+ n4_d n3_d n2_d n1_d n0_d inj_en_d settled_d] gc_logic
.model gc_logic d_cosim(simulation="ivlng" sim_args=["loop_logic.vvp"] delay=1p)

* Convert codes back to levels
ato_levels
+ [fine11_d fine10_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+ trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ band4_d band3_d band2_d band1_d band0_d
+ n4_d n3_d n2_d n1_d n0_d inj_en_d settled_d]
+ [fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ band4 band3 band2 band1 band0
+ n4 n3 n2 n1 n0 inj_en settled] to_levels
.model to_levels dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=20p t_fall=20p)

* Read codes as numbers
bfine fine_code 0 v=(v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5)
+ + 64*v(fine6) + 128*v(fine7) + 256*v(fine8) + 512*v(fine9) + 1024*v(fine10) + 2048*v(fine11)) / {vdd}
btrim trim_code 0 v=(v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)
+ + 64*v(trim6) + 128*v(trim7) + 256*v(trim8)) / {vdd}
bband band_code 0 v=(v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4)) / {vdd}
bn n_code 0 v=(v(n0) + 2*v(n1) + 4*v(n2) + 8*v(n3) + 16*v(n4)) / {vdd}

.option method=trap
.control
tran 2p 160n 0 2p
wrdata smoke.dat v(lck) v(fine_code) v(trim_code) v(band_code) v(n_code) v(inj_en) v(settled)
.endc
.end
