* gc_mdll top level
.subckt gc_mdll ref lck band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ n0 n1 n2 n3 n4 inj_en bb_early apd_early fb_div out vdd vss

* reference path
xrefbuf ref ref_inj ref_pd lck vdd vss gc_refbuf
xdly ref_pd ref_dly trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd vss gc_dly
xbbpd ref_dly fb_div_pd bb_early vdd vss gc_bbpd

* ring, divider and aperture detector
xdco ref_inj selb band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fb ck cmp_ref cmp_fb ck_early vdd vss gc_dco
* fb_div_pd is the divider edge that the bang-bang detector samples. fb_div, the logic's copy,
* carries the wire and input of the logic.
xdiv ck fb n0 n1 n2 n3 n4 inj_en selb apw fb_div_pd ck_early fb_div vdd vss gc_div
xapd cmp_ref cmp_fb apw apd_early vdd vss gc_apd
xobuf ck out vdd vss gc_obuf

* inter-block wires
* The block-to-block nets are assumed about four local wire lengths long. ref_inj and fb are
* routed as a matched pair, so they carry the same load. gc_apd sits beside the mux, so
* cmp_ref and cmp_fb carry only gc_dco's local wire, which its dummy loads on NAND_A and
* NAND_B2 copy.
Cw_ref_inj ref_inj vss {4*cwire*cspread}
Cw_fb fb vss {4*cwire*cspread}
Cw_ref_pd ref_pd vss {4*cwire*cspread}
Cw_ref_dly ref_dly vss {4*cwire*cspread}
Cw_fb_div_pd fb_div_pd vss {4*cwire*cspread}
Cw_selb selb vss {4*cwire*cspread}
Cw_apw apw vss {4*cwire*cspread}
Cw_ck ck vss {4*cwire*cspread}
Cw_ck_early ck_early vss {4*cwire*cspread}
Cw_lck lck vss {4*cwire*cspread}
Cw_bb bb_early vss {4*cwire*cspread}
Cw_apd apd_early vss {4*cwire*cspread}
Cw_fb_div fb_div vss {4*cwire*cspread}
.ends gc_mdll
