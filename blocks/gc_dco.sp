* gc_dco ring oscillator with injection mux

.subckt gc_dco ref_inj selb band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fb ck vdd vss

* select
Nselp sel selb vdd vdd pmos_lvt l=20n nfin=8 $ sel falls one gate after selb rises
Nseln sel selb vss vss nmos_lvt l=20n nfin=8 $ sel falls one gate after selb rises

* NAND_A, ring feedback
Napa na fb vdd vdd pmos_lvt l=20n nfin=24 $ drives both halves of NAND_C
Napb na selb vdd vdd pmos_lvt l=20n nfin=24 $ drives both halves of NAND_C
Nana na fb xa vss nmos_lvt l=20n nfin=48 $ pin A next to the output
Nanb xa selb vss vss nmos_lvt l=20n nfin=48 $ stacked pair

* NAND_B, reference
Nbpa nb ref_inj vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_A
Nbpb nb sel vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_A
Nbna nb ref_inj xb vss nmos_lvt l=20n nfin=48 $ same as NAND_A
Nbnb xb sel vss vss nmos_lvt l=20n nfin=48 $ same as NAND_A

* NAND_C, two half-width gates with swapped pins
Ncpa mxd na vdd vdd pmos_lvt l=20n nfin=24 $ half of the mux drive
Ncpb mxd nb vdd vdd pmos_lvt l=20n nfin=24 $ half of the mux drive
Ncna mxd na xca vss nmos_lvt l=20n nfin=48 $ half of the mux drive
Ncnb xca nb vss vss nmos_lvt l=20n nfin=48 $ half of the mux drive
Ncpc mxd nb vdd vdd pmos_lvt l=20n nfin=24 $ half of the mux drive
Ncpd mxd na vdd vdd pmos_lvt l=20n nfin=24 $ half of the mux drive
Ncnc mxd nb xcb vss nmos_lvt l=20n nfin=48 $ half of the mux drive
Ncnd xcb na vss vss nmos_lvt l=20n nfin=48 $ half of the mux drive
Rmx mxd mx {750*rspread}

* inverter stages
Ni1p r1d mx vdd vdd pmos_lvt l=20n nfin=96 $ drives r1 and its band load
Ni1n r1d mx vss vss nmos_lvt l=20n nfin=96 $ drives r1 and its band load
Rr1 r1d r1 {750*rspread}
Ni2p r2d r1 vdd vdd pmos_lvt l=20n nfin=96 $ drives r2 with band and fine load
Ni2n r2d r1 vss vss nmos_lvt l=20n nfin=96 $ drives r2 with band and fine load
Rr2 r2d r2 {750*rspread}
Ni3p fb r2 vdd vdd pmos_lvt l=20n nfin=24 $ NAND_A pin A and the fb loads
Ni3n fb r2 vss vss nmos_lvt l=20n nfin=24 $ NAND_A pin A and the fb loads

* clock tap
Nk1p ckb mx vdd vdd pmos_lvt l=20n nfin=8 $ light load on mx
Nk1n ckb mx vss vss nmos_lvt l=20n nfin=8 $ light load on mx
Nk2p ck ckb vdd vdd pmos_lvt l=20n nfin=24 $ divider and output buffer
Nk2n ck ckb vss vss nmos_lvt l=20n nfin=24 $ divider and output buffer

* band capacitors
Cbmx0 mx bmx0 {3.671f*cspread}
Nbmx0 bmx0 band0 vss vss nmos_lvt l=20n nfin=13 $ ron*C near 1.5 ps like every bit
Cbmx1 mx bmx1 {7.211f*cspread}
Nbmx1 bmx1 band1 vss vss nmos_lvt l=20n nfin=26 $ ron*C near 1.5 ps like every bit
Cbmx2 mx bmx2 {14.28f*cspread}
Nbmx2 bmx2 band2 vss vss nmos_lvt l=20n nfin=51 $ ron*C near 1.5 ps like every bit
Cbmx3 mx bmx3 {28.42f*cspread}
Nbmx3 bmx3 band3 vss vss nmos_lvt l=20n nfin=102 $ ron*C near 1.5 ps like every bit
Cbmx4 mx bmx4 {56.7f*cspread}
Nbmx4 bmx4 band4 vss vss nmos_lvt l=20n nfin=204 $ ron*C near 1.5 ps like every bit
Cbr10 r1 br10 {3.671f*cspread}
Nbr10 br10 band0 vss vss nmos_lvt l=20n nfin=13 $ ron*C near 1.5 ps like every bit
Cbr11 r1 br11 {7.211f*cspread}
Nbr11 br11 band1 vss vss nmos_lvt l=20n nfin=26 $ ron*C near 1.5 ps like every bit
Cbr12 r1 br12 {14.28f*cspread}
Nbr12 br12 band2 vss vss nmos_lvt l=20n nfin=51 $ ron*C near 1.5 ps like every bit
Cbr13 r1 br13 {28.42f*cspread}
Nbr13 br13 band3 vss vss nmos_lvt l=20n nfin=102 $ ron*C near 1.5 ps like every bit
Cbr14 r1 br14 {56.7f*cspread}
Nbr14 br14 band4 vss vss nmos_lvt l=20n nfin=204 $ ron*C near 1.5 ps like every bit
Cbr20 r2 br20 {3.671f*cspread}
Nbr20 br20 band0 vss vss nmos_lvt l=20n nfin=13 $ ron*C near 1.5 ps like every bit
Cbr21 r2 br21 {7.211f*cspread}
Nbr21 br21 band1 vss vss nmos_lvt l=20n nfin=26 $ ron*C near 1.5 ps like every bit
Cbr22 r2 br22 {14.28f*cspread}
Nbr22 br22 band2 vss vss nmos_lvt l=20n nfin=51 $ ron*C near 1.5 ps like every bit
Cbr23 r2 br23 {28.42f*cspread}
Nbr23 br23 band3 vss vss nmos_lvt l=20n nfin=102 $ ron*C near 1.5 ps like every bit
Cbr24 r2 br24 {56.7f*cspread}
Nbr24 br24 band4 vss vss nmos_lvt l=20n nfin=204 $ ron*C near 1.5 ps like every bit

* fine capacitors
Cf0 r2 f0 {0.07716f*cspread}
Nf0 f0 fine0 vss vss nmos_lvt l=20n nfin=1 $ ron*C near 1.5 ps like every bit
Cf1 r2 f1 {0.1181f*cspread}
Nf1 f1 fine1 vss vss nmos_lvt l=20n nfin=1 $ ron*C near 1.5 ps like every bit
Cf2 r2 f2 {0.1864f*cspread}
Nf2 f2 fine2 vss vss nmos_lvt l=20n nfin=1 $ ron*C near 1.5 ps like every bit
Cf3 r2 f3 {0.3054f*cspread}
Nf3 f3 fine3 vss vss nmos_lvt l=20n nfin=1 $ ron*C near 1.5 ps like every bit
Cf4 r2 f4 {0.5298f*cspread}
Nf4 f4 fine4 vss vss nmos_lvt l=20n nfin=2 $ ron*C near 1.5 ps like every bit
Cf5 r2 f5 {0.9535f*cspread}
Nf5 f5 fine5 vss vss nmos_lvt l=20n nfin=3 $ ron*C near 1.5 ps like every bit
Cf6 r2 f6 {1.793f*cspread}
Nf6 f6 fine6 vss vss nmos_lvt l=20n nfin=6 $ ron*C near 1.5 ps like every bit
Cf7 r2 f7 {3.461f*cspread}
Nf7 f7 fine7 vss vss nmos_lvt l=20n nfin=12 $ ron*C near 1.5 ps like every bit
Cf8 r2 f8 {6.79f*cspread}
Nf8 f8 fine8 vss vss nmos_lvt l=20n nfin=24 $ ron*C near 1.5 ps like every bit
Cf9 r2 f9 {13.45f*cspread}
Nf9 f9 fine9 vss vss nmos_lvt l=20n nfin=48 $ ron*C near 1.5 ps like every bit
Cf10 r2 f10 {26.75f*cspread}
Nf10 f10 fine10 vss vss nmos_lvt l=20n nfin=96 $ ron*C near 1.5 ps like every bit
Cf11 r2 f11 {53.37f*cspread}
Nf11 f11 fine11 vss vss nmos_lvt l=20n nfin=192 $ ron*C near 1.5 ps like every bit

* wire loads
Cw_sel sel vss {cwire*cspread}
Cw_na na vss {cwire*cspread}
Cw_xa xa vss {cwire*cspread}
Cw_nb nb vss {cwire*cspread}
Cw_xb xb vss {cwire*cspread}
Cw_mxd mxd vss {cwire*cspread}
Cw_xca xca vss {cwire*cspread}
Cw_xcb xcb vss {cwire*cspread}
Cw_mx mx vss {cwire*cspread}
Cw_r1d r1d vss {cwire*cspread}
Cw_r1 r1 vss {cwire*cspread}
Cw_r2d r2d vss {cwire*cspread}
Cw_r2 r2 vss {cwire*cspread}
Cw_fb fb vss {cwire*cspread}
Cw_ckb ckb vss {cwire*cspread}
Cw_ck ck vss {cwire*cspread}
Cw_bmx0 bmx0 vss {cwire*cspread}
Cw_bmx1 bmx1 vss {cwire*cspread}
Cw_bmx2 bmx2 vss {cwire*cspread}
Cw_bmx3 bmx3 vss {cwire*cspread}
Cw_bmx4 bmx4 vss {cwire*cspread}
Cw_br10 br10 vss {cwire*cspread}
Cw_br11 br11 vss {cwire*cspread}
Cw_br12 br12 vss {cwire*cspread}
Cw_br13 br13 vss {cwire*cspread}
Cw_br14 br14 vss {cwire*cspread}
Cw_br20 br20 vss {cwire*cspread}
Cw_br21 br21 vss {cwire*cspread}
Cw_br22 br22 vss {cwire*cspread}
Cw_br23 br23 vss {cwire*cspread}
Cw_br24 br24 vss {cwire*cspread}
Cw_f0 f0 vss {cwire*cspread}
Cw_f1 f1 vss {cwire*cspread}
Cw_f2 f2 vss {cwire*cspread}
Cw_f3 f3 vss {cwire*cspread}
Cw_f4 f4 vss {cwire*cspread}
Cw_f5 f5 vss {cwire*cspread}
Cw_f6 f6 vss {cwire*cspread}
Cw_f7 f7 vss {cwire*cspread}
Cw_f8 f8 vss {cwire*cspread}
Cw_f9 f9 vss {cwire*cspread}
Cw_f10 f10 vss {cwire*cspread}
Cw_f11 f11 vss {cwire*cspread}

.ends gc_dco
