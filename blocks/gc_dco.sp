* gc_dco ring oscillator with injection mux

.subckt gc_dco ref_inj selb band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fb ck cmp_ref cmp_fb ck_early vdd vss

* select
Nselp sel selb vdd vdd pmos_lvt l=20n nfin=16 $ drives NAND_B and NAND_A2, one gate after selb
Nseln sel selb vss vss nmos_lvt l=20n nfin=16 $ drives NAND_B and NAND_A2, one gate after selb

* NAND_A, ring feedback
Napa na fb vdd vdd pmos_lvt l=20n nfin=24 $ drives both halves of NAND_C
Napb na selb vdd vdd pmos_lvt l=20n nfin=24 $ drives both halves of NAND_C
Nana na fb xa vss nmos_lvt l=20n nfin=48 $ pin A next to the output
Nanb xa selb vss vss nmos_lvt l=20n nfin=48 $ stacked pair

* NAND_B, reference
Nbpa cmp_ref ref_inj vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_A
Nbpb cmp_ref sel vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_A
Nbna cmp_ref ref_inj xb vss nmos_lvt l=20n nfin=48 $ same as NAND_A
Nbnb xb sel vss vss nmos_lvt l=20n nfin=48 $ same as NAND_A

* NAND_A2, copy of NAND_A enabled in the window
* fb sees one enabled and one blocked gate in every cycle, so its Nth edge has the shape of
* every other. The output is cmp_fb for the aperture detector.
Na2pa cmp_fb fb vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_A
Na2pb cmp_fb sel vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_A
Na2na cmp_fb fb xa2 vss nmos_lvt l=20n nfin=48 $ fb on pin A as in NAND_A
Na2nb xa2 sel vss vss nmos_lvt l=20n nfin=48 $ same as NAND_A

* NAND_B2, copy of NAND_B enabled outside the window
Nb2pa nb2 ref_inj vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_B
Nb2pb nb2 selb vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_B
Nb2na nb2 ref_inj xb2 vss nmos_lvt l=20n nfin=48 $ ref_inj on pin A as in NAND_B
Nb2nb xb2 selb vss vss nmos_lvt l=20n nfin=48 $ same as NAND_B

* NAND_C, two half-width gates with swapped pins
Ncpa mxd na vdd vdd pmos_lvt l=20n nfin=24 $ half of the mux drive
Ncpb mxd cmp_ref vdd vdd pmos_lvt l=20n nfin=24 $ half of the mux drive
Ncna mxd na xca vss nmos_lvt l=20n nfin=48 $ half of the mux drive
Ncnb xca cmp_ref vss vss nmos_lvt l=20n nfin=48 $ half of the mux drive
Ncpc mxd cmp_ref vdd vdd pmos_lvt l=20n nfin=24 $ half of the mux drive
Ncpd mxd na vdd vdd pmos_lvt l=20n nfin=24 $ half of the mux drive
Ncnc mxd cmp_ref xcb vss nmos_lvt l=20n nfin=48 $ half of the mux drive
Ncnd xcb na vss vss nmos_lvt l=20n nfin=48 $ half of the mux drive

* NAND_C input copies on cmp_fb and nb2
* Each copy is NAND_C with its other pins tied to vdd, so the pin loads its driver as an
* enabled NAND_C input does, Miller charge included. Its output goes through a copy of Rmx into
* a copy of inv1's gate, so it swings like mxd.
Ndapa dmxa cmp_fb vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_C
Ndapb dmxa vdd vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_C, held off
Ndana dmxa cmp_fb dxaa vss nmos_lvt l=20n nfin=48 $ same as NAND_C
Ndanb dxaa vdd vss vss nmos_lvt l=20n nfin=48 $ same as NAND_C, held on
Ndapc dmxa vdd vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_C, held off
Ndapd dmxa cmp_fb vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_C
Ndanc dmxa vdd dxab vss nmos_lvt l=20n nfin=48 $ same as NAND_C, held on
Ndand dxab cmp_fb vss vss nmos_lvt l=20n nfin=48 $ same as NAND_C
Rdmxa dmxa dmxar {2150*rspread}
Ndaip dmxai dmxar vdd vdd pmos_lvt l=20n nfin=96 $ same as inv1
Ndain dmxai dmxar vss vss nmos_lvt l=20n nfin=96 $ same as inv1
Ndbpa dmxb nb2 vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_C
Ndbpb dmxb vdd vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_C, held off
Ndbna dmxb nb2 dxba vss nmos_lvt l=20n nfin=48 $ same as NAND_C
Ndbnb dxba vdd vss vss nmos_lvt l=20n nfin=48 $ same as NAND_C, held on
Ndbpc dmxb vdd vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_C, held off
Ndbpd dmxb nb2 vdd vdd pmos_lvt l=20n nfin=24 $ same as NAND_C
Ndbnc dmxb vdd dxbb vss nmos_lvt l=20n nfin=48 $ same as NAND_C, held on
Ndbnd dxbb nb2 vss vss nmos_lvt l=20n nfin=48 $ same as NAND_C
Rdmxb dmxb dmxbr {2150*rspread}
Ndbip dmxbi dmxbr vdd vdd pmos_lvt l=20n nfin=96 $ same as inv1
Ndbin dmxbi dmxbr vss vss nmos_lvt l=20n nfin=96 $ same as inv1
Ndatp dmxat dmxa vdd vdd pmos_lvt l=20n nfin=2 $ same as the early clock tap
Ndatn dmxat dmxa vss vss nmos_lvt l=20n nfin=2 $ same as the early clock tap
Ndbtp dmxbt dmxb vdd vdd pmos_lvt l=20n nfin=2 $ same as the early clock tap
Ndbtn dmxbt dmxb vss vss nmos_lvt l=20n nfin=2 $ same as the early clock tap

* detector input copies on na and nb2
* cmp_ref and cmp_fb each drive one gc_apd input inverter outside the block, so na and nb2 carry
* the same inverter here and all four NAND outputs are loaded alike.
Nqap qa na vdd vdd pmos_lvt l=20n nfin=2 $ same as a gc_apd input
Nqan qa na vss vss nmos_lvt l=20n nfin=2 $ same as a gc_apd input
Nqalp qal qa vdd vdd pmos_lvt l=20n nfin=2 $ the gate behind a gc_apd input
Nqaln qal qa vss vss nmos_lvt l=20n nfin=2 $ the gate behind a gc_apd input
Nqbp qb nb2 vdd vdd pmos_lvt l=20n nfin=2 $ same as a gc_apd input
Nqbn qb nb2 vss vss nmos_lvt l=20n nfin=2 $ same as a gc_apd input
Nqblp qbl qb vdd vdd pmos_lvt l=20n nfin=2 $ the gate behind a gc_apd input
Nqbln qbl qb vss vss nmos_lvt l=20n nfin=2 $ the gate behind a gc_apd input

* series resistors
* Each heavy stage drives its node through a resistor, so that a temperature-free RC sets most
* of its delay. This keeps the 0 to 100 C drift near 2.5 % instead of 7.5 %. Rmx and Rr1 are
* lower than Rr2 to win back the speed that the mux copies cost on fb. Rr2 stays at 2250 ohm
* because gc_refbuf copies it.
Rmx mxd mx {2150*rspread}
Rr1 r1d r1 {2150*rspread}
Rr2 r2d r2 {2250*rspread}

* inverter stages
Ni1p r1d mx vdd vdd pmos_lvt l=20n nfin=96 $ drives r1 and its band load
Ni1n r1d mx vss vss nmos_lvt l=20n nfin=96 $ drives r1 and its band load
Ni2p r2d r1 vdd vdd pmos_lvt l=20n nfin=96 $ drives r2 with band and fine load
Ni2n r2d r1 vss vss nmos_lvt l=20n nfin=96 $ drives r2 with band and fine load
Ni3p fb r2 vdd vdd pmos_lvt l=20n nfin=24 $ NAND_A pin A and the fb loads
Ni3n fb r2 vss vss nmos_lvt l=20n nfin=24 $ NAND_A pin A and the fb loads

* early clock tap
* The window must close before the fb fall, and mx crosses mid-swing about 37 ps after mxd
* because of Rmx, so gc_div closes the window from this tap on mxd.
Nkep ck_early_n mxd vdd vdd pmos_lvt l=20n nfin=2 $ light load on mxd, copied on dmxa and dmxb
Nken ck_early_n mxd vss vss nmos_lvt l=20n nfin=2 $ light load on mxd, copied on dmxa and dmxb
Nke2p ck_early ck_early_n vdd vdd pmos_lvt l=20n nfin=6 $ drives gc_div's window delay
Nke2n ck_early ck_early_n vss vss nmos_lvt l=20n nfin=6 $ drives gc_div's window delay

* clock tap
Nk1p ckb mx vdd vdd pmos_lvt l=20n nfin=8 $ light load on mx
Nk1n ckb mx vss vss nmos_lvt l=20n nfin=8 $ light load on mx
Nk2p ck ckb vdd vdd pmos_lvt l=20n nfin=24 $ divider and output buffer
Nk2n ck ckb vss vss nmos_lvt l=20n nfin=24 $ divider and output buffer

* band capacitors
* Switched loads hang only on mx and r2, which are low at the operating point with the window
* open. A switch node under r1 would start below its settled level and creep for nanoseconds.
* Each capacitor includes the off-state load of its switch node, so that closing the switch
* adds exactly its binary weight. Every switch keeps ron*C near 0.5 ps, so that each
* capacitor is attenuated alike.
Cbmx0 mx bmx0 {2.479f*cspread}
Nbmx0 bmx0 band0 vss vss nmos_lvt l=20n nfin=27 $ ron*C near 0.5 ps
Cbmx1 mx bmx1 {4.828f*cspread}
Nbmx1 bmx1 band1 vss vss nmos_lvt l=20n nfin=52 $ ron*C near 0.5 ps
Cbmx2 mx bmx2 {9.531f*cspread}
Nbmx2 bmx2 band2 vss vss nmos_lvt l=20n nfin=103 $ ron*C near 0.5 ps
Cbmx3 mx bmx3 {18.93f*cspread}
Nbmx3 bmx3 band3 vss vss nmos_lvt l=20n nfin=204 $ ron*C near 0.5 ps
Cbmx4 mx bmx4 {37.72f*cspread}
Nbmx4 bmx4 band4 vss vss nmos_lvt l=20n nfin=407 $ ron*C near 0.5 ps
Cbr20 r2 br20 {0.8422f*cspread}
Nbr20 br20 band0 vss vss nmos_lvt l=20n nfin=9 $ ron*C near 0.5 ps
Cbr21 r2 br21 {1.578f*cspread}
Nbr21 br21 band1 vss vss nmos_lvt l=20n nfin=17 $ ron*C near 0.5 ps
Cbr22 r2 br22 {3.039f*cspread}
Nbr22 br22 band2 vss vss nmos_lvt l=20n nfin=33 $ ron*C near 0.5 ps
Cbr23 r2 br23 {5.947f*cspread}
Nbr23 br23 band3 vss vss nmos_lvt l=20n nfin=64 $ ron*C near 0.5 ps
Cbr24 r2 br24 {11.77f*cspread}
Nbr24 br24 band4 vss vss nmos_lvt l=20n nfin=127 $ ron*C near 0.5 ps

* fine decoder
* Every line passes two gates scaled by the unit cells that it drives, so the lines cross a
* carry within a few picoseconds of each other. Bits 0 to 9 and fine11 pass two inverters.
* The other thermometer lines are fine10 or fine11 (NOR2) and fine10 and fine11 (NAND2).
* Gate loads that evened out the fine inputs were left out, because ngspice stopped on them
* with "Timestep too small". The inputs differ in load, so the kit drivers outside skew a little.
Nfs0pa fs0b fine0 vdd vdd pmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs0na fs0b fine0 vss vss nmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs0ip fs0 fs0b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs0in fs0 fs0b vss vss nmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs1pa fs1b fine1 vdd vdd pmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs1na fs1b fine1 vss vss nmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs1ip fs1 fs1b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs1in fs1 fs1b vss vss nmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs2pa fs2b fine2 vdd vdd pmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs2na fs2b fine2 vss vss nmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs2ip fs2 fs2b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs2in fs2 fs2b vss vss nmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs3pa fs3b fine3 vdd vdd pmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs3na fs3b fine3 vss vss nmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs3ip fs3 fs3b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs3in fs3 fs3b vss vss nmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs4pa fs4b fine4 vdd vdd pmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs4na fs4b fine4 vss vss nmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs4ip fs4 fs4b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs4in fs4 fs4b vss vss nmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs5pa fs5b fine5 vdd vdd pmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs5na fs5b fine5 vss vss nmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs5ip fs5 fs5b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs5in fs5 fs5b vss vss nmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs6pa fs6b fine6 vdd vdd pmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs6na fs6b fine6 vss vss nmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs6ip fs6 fs6b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs6in fs6 fs6b vss vss nmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs7pa fs7b fine7 vdd vdd pmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs7na fs7b fine7 vss vss nmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs7ip fs7 fs7b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs7in fs7 fs7b vss vss nmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs8pa fs8b fine8 vdd vdd pmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs8na fs8b fine8 vss vss nmos_lvt l=20n nfin=1 $ scaled to one unit cell
Nfs8ip fs8 fs8b vdd vdd pmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs8in fs8 fs8b vss vss nmos_lvt l=20n nfin=2 $ drives the switches of one unit cell
Nfs9pa fs9b fine9 vdd vdd pmos_lvt l=20n nfin=2 $ scaled to 2 unit cells
Nfs9na fs9b fine9 vss vss nmos_lvt l=20n nfin=2 $ scaled to 2 unit cells
Nfs9ip fs9 fs9b vdd vdd pmos_lvt l=20n nfin=4 $ drives the switches of 2 unit cells
Nfs9in fs9 fs9b vss vss nmos_lvt l=20n nfin=4 $ drives the switches of 2 unit cells
Nft1pa ft1x fine10 vdd vdd pmos_lvt l=20n nfin=8 $ series pair scaled to 4 unit cells
Nft1pb ft1b fine11 ft1x vdd pmos_lvt l=20n nfin=8 $ series pair scaled to 4 unit cells
Nft1na ft1b fine10 vss vss nmos_lvt l=20n nfin=4 $ scaled to 4 unit cells
Nft1nb ft1b fine11 vss vss nmos_lvt l=20n nfin=4 $ scaled to 4 unit cells
Nft1ip ft1 ft1b vdd vdd pmos_lvt l=20n nfin=8 $ drives the switches of 4 unit cells
Nft1in ft1 ft1b vss vss nmos_lvt l=20n nfin=8 $ drives the switches of 4 unit cells
Nft2pa ft2b fine11 vdd vdd pmos_lvt l=20n nfin=4 $ scaled to 4 unit cells
Nft2na ft2b fine11 vss vss nmos_lvt l=20n nfin=4 $ scaled to 4 unit cells
Nft2ip ft2 ft2b vdd vdd pmos_lvt l=20n nfin=8 $ drives the switches of 4 unit cells
Nft2in ft2 ft2b vss vss nmos_lvt l=20n nfin=8 $ drives the switches of 4 unit cells
Nft3pa ft3b fine10 vdd vdd pmos_lvt l=20n nfin=4 $ scaled to 4 unit cells
Nft3pb ft3b fine11 vdd vdd pmos_lvt l=20n nfin=4 $ scaled to 4 unit cells
Nft3na ft3b fine10 ft3x vss nmos_lvt l=20n nfin=8 $ series pair scaled to 4 unit cells
Nft3nb ft3x fine11 vss vss nmos_lvt l=20n nfin=8 $ series pair scaled to 4 unit cells
Nft3ip ft3 ft3b vdd vdd pmos_lvt l=20n nfin=8 $ drives the switches of 4 unit cells
Nft3in ft3 ft3b vss vss nmos_lvt l=20n nfin=8 $ drives the switches of 4 unit cells

* fine cells
* Every cell has the same plate: 1.8448 fF of capacitor split between the ring side and vss, a
* 3-fin switch, one wire load and one pull-down. A cell's weight goes as the square of its ring
* side, and the plate parasitics move every weight by the same share, so the binary ratios
* hold over corners and with doubled wire loads. Bit 8 is one unit cell, bit 9 two, and each
* thermometer line drives four, merged here into one device of that size.
Cf0 r2 f0 {0.1153f*cspread}
Cfx0 f0 vss {1.7295f*cspread}
Nf0 f0 fs0 vss vss nmos_lvt l=20n nfin=3 $ unit switch, ron*T near 3.5 ps
Rpd_f0 f0 vss {2.5e5*rspread}
Cf1 r2 f1 {0.16306f*cspread}
Cfx1 f1 vss {1.6817f*cspread}
Nf1 f1 fs1 vss vss nmos_lvt l=20n nfin=3 $ unit switch, ron*T near 3.5 ps
Rpd_f1 f1 vss {2.5e5*rspread}
Cf2 r2 f2 {0.2306f*cspread}
Cfx2 f2 vss {1.6142f*cspread}
Nf2 f2 fs2 vss vss nmos_lvt l=20n nfin=3 $ unit switch, ron*T near 3.5 ps
Rpd_f2 f2 vss {2.5e5*rspread}
Cf3 r2 f3 {0.32612f*cspread}
Cfx3 f3 vss {1.5187f*cspread}
Nf3 f3 fs3 vss vss nmos_lvt l=20n nfin=3 $ unit switch, ron*T near 3.5 ps
Rpd_f3 f3 vss {2.5e5*rspread}
Cf4 r2 f4 {0.4612f*cspread}
Cfx4 f4 vss {1.3836f*cspread}
Nf4 f4 fs4 vss vss nmos_lvt l=20n nfin=3 $ unit switch, ron*T near 3.5 ps
Rpd_f4 f4 vss {2.5e5*rspread}
Cf5 r2 f5 {0.65223f*cspread}
Cfx5 f5 vss {1.1926f*cspread}
Nf5 f5 fs5 vss vss nmos_lvt l=20n nfin=3 $ unit switch, ron*T near 3.5 ps
Rpd_f5 f5 vss {2.5e5*rspread}
Cf6 r2 f6 {0.9224f*cspread}
Cfx6 f6 vss {0.9224f*cspread}
Nf6 f6 fs6 vss vss nmos_lvt l=20n nfin=3 $ unit switch, ron*T near 3.5 ps
Rpd_f6 f6 vss {2.5e5*rspread}
Cf7 r2 f7 {1.3045f*cspread}
Cfx7 f7 vss {0.54033f*cspread}
Nf7 f7 fs7 vss vss nmos_lvt l=20n nfin=3 $ unit switch, ron*T near 3.5 ps
Rpd_f7 f7 vss {2.5e5*rspread}
Cf8 r2 f8 {1.8448f*cspread}
Nf8 f8 fs8 vss vss nmos_lvt l=20n nfin=3 $ switches of one unit cell
Rpd_f8 f8 vss {2.5e5*rspread}
Cf9 r2 f9 {3.6896f*cspread}
Nf9 f9 fs9 vss vss nmos_lvt l=20n nfin=6 $ switches of 2 unit cells
Rpd_f9 f9 vss {1.25e5*rspread}
Cfg1 r2 fg1 {7.3792f*cspread}
Nfg1 fg1 ft1 vss vss nmos_lvt l=20n nfin=12 $ switches of 4 unit cells
Rpd_fg1 fg1 vss {6.25e4*rspread}
Cfg2 r2 fg2 {7.3792f*cspread}
Nfg2 fg2 ft2 vss vss nmos_lvt l=20n nfin=12 $ switches of 4 unit cells
Rpd_fg2 fg2 vss {6.25e4*rspread}
Cfg3 r2 fg3 {7.3792f*cspread}
Nfg3 fg3 ft3 vss vss nmos_lvt l=20n nfin=12 $ switches of 4 unit cells
Rpd_fg3 fg3 vss {6.25e4*rspread}

* band plate pull-downs
* An off plate would float and creep for hundreds of nanoseconds as its switch leaks. Each
* plate, band or fine, is pulled to vss with a time constant near 0.5 ns, so it settles within
* 5 ns but still floats at the ring frequency. vss is the plate's level when its switch is on,
* so a plate carries no standing charge onto the ring node when it is switched on.
Rpd_bmx0 bmx0 vss {1.71e05*rspread}
Rpd_bmx1 bmx1 vss {9e04*rspread}
Rpd_bmx2 bmx2 vss {4.63e04*rspread}
Rpd_bmx3 bmx3 vss {2.35e04*rspread}
Rpd_bmx4 bmx4 vss {1.18e04*rspread}
Rpd_br20 br20 vss {4.59e05*rspread}
Rpd_br21 br21 vss {2.61e05*rspread}
Rpd_br22 br22 vss {1.41e05*rspread}
Rpd_br23 br23 vss {7.35e04*rspread}
Rpd_br24 br24 vss {3.76e04*rspread}

* wire loads
Cw_sel sel vss {cwire*cspread}
Cw_na na vss {cwire*cspread}
Cw_xa xa vss {cwire*cspread}
Cw_cmp_ref cmp_ref vss {cwire*cspread}
Cw_xb xb vss {cwire*cspread}
Cw_mxd mxd vss {cwire*cspread}
Cw_ck_early_n ck_early_n vss {cwire*cspread}
Cw_ck_early ck_early vss {cwire*cspread}
Cw_xca xca vss {cwire*cspread}
Cw_xcb xcb vss {cwire*cspread}
Cw_cmp_fb cmp_fb vss {cwire*cspread}
Cw_xa2 xa2 vss {cwire*cspread}
Cw_nb2 nb2 vss {cwire*cspread}
Cw_xb2 xb2 vss {cwire*cspread}
Cw_dmxa dmxa vss {cwire*cspread}
Cw_dxaa dxaa vss {cwire*cspread}
Cw_dxab dxab vss {cwire*cspread}
Cw_dmxar dmxar vss {cwire*cspread}
Cw_dmxai dmxai vss {cwire*cspread}
Cw_dmxb dmxb vss {cwire*cspread}
Cw_dxba dxba vss {cwire*cspread}
Cw_dxbb dxbb vss {cwire*cspread}
Cw_dmxbr dmxbr vss {cwire*cspread}
Cw_dmxbi dmxbi vss {cwire*cspread}
Cw_qa qa vss {cwire*cspread}
Cw_qal qal vss {cwire*cspread}
Cw_qb qb vss {cwire*cspread}
Cw_qbl qbl vss {cwire*cspread}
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
Cw_br20 br20 vss {cwire*cspread}
Cw_br21 br21 vss {cwire*cspread}
Cw_br22 br22 vss {cwire*cspread}
Cw_br23 br23 vss {cwire*cspread}
Cw_br24 br24 vss {cwire*cspread}
Cw_fs0b fs0b vss {cwire*cspread}
Cw_fs0 fs0 vss {cwire*cspread}
Cw_fs1b fs1b vss {cwire*cspread}
Cw_fs1 fs1 vss {cwire*cspread}
Cw_fs2b fs2b vss {cwire*cspread}
Cw_fs2 fs2 vss {cwire*cspread}
Cw_fs3b fs3b vss {cwire*cspread}
Cw_fs3 fs3 vss {cwire*cspread}
Cw_fs4b fs4b vss {cwire*cspread}
Cw_fs4 fs4 vss {cwire*cspread}
Cw_fs5b fs5b vss {cwire*cspread}
Cw_fs5 fs5 vss {cwire*cspread}
Cw_fs6b fs6b vss {cwire*cspread}
Cw_fs6 fs6 vss {cwire*cspread}
Cw_fs7b fs7b vss {cwire*cspread}
Cw_fs7 fs7 vss {cwire*cspread}
Cw_fs8b fs8b vss {cwire*cspread}
Cw_fs8 fs8 vss {cwire*cspread}
Cw_fs9b fs9b vss {2*cwire*cspread}
Cw_fs9 fs9 vss {2*cwire*cspread}
Cw_ft1x ft1x vss {4*cwire*cspread}
Cw_ft1b ft1b vss {4*cwire*cspread}
Cw_ft1 ft1 vss {4*cwire*cspread}
Cw_ft2b ft2b vss {4*cwire*cspread}
Cw_ft2 ft2 vss {4*cwire*cspread}
Cw_ft3x ft3x vss {4*cwire*cspread}
Cw_ft3b ft3b vss {4*cwire*cspread}
Cw_ft3 ft3 vss {4*cwire*cspread}
Cw_f0 f0 vss {cwire*cspread}
Cw_f1 f1 vss {cwire*cspread}
Cw_f2 f2 vss {cwire*cspread}
Cw_f3 f3 vss {cwire*cspread}
Cw_f4 f4 vss {cwire*cspread}
Cw_f5 f5 vss {cwire*cspread}
Cw_f6 f6 vss {cwire*cspread}
Cw_f7 f7 vss {cwire*cspread}
Cw_f8 f8 vss {cwire*cspread}
Cw_f9 f9 vss {2*cwire*cspread}
Cw_fg1 fg1 vss {4*cwire*cspread}
Cw_fg2 fg2 vss {4*cwire*cspread}
Cw_fg3 fg3 vss {4*cwire*cspread}

.ends gc_dco
