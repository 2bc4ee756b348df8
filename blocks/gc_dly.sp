* gc_dly realignment delay line

.subckt gc_dly in out trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd vss

* input buffer
Np1 a in vdd vdd pmos_lvt l=20n nfin=2 $ light load on ref_pd
Nn1 a in vss vss nmos_lvt l=20n nfin=2 $ light load on ref_pd

* loaded stage
Np2 y a vdd vdd pmos_lvt l=20n nfin=4 $ sets the range, 50 ps at ff
Nn2 y a vss vss nmos_lvt l=20n nfin=4 $ resets y between reference edges

* switched loads
* Each load is a pmos with source, drain and well on its trim bit. A high bit puts it in
* inversion while y is low, so it loads the rising edge of y. The weights follow nfin at every
* corner because all loads share one length. Keep them at l=20n, because at l=40n the 256-fin
* load stalled the transient ("Timestep too small") at some codes.
Nc0 trim0 y trim0 trim0 pmos_lvt l=20n nfin=1 $ unit load
Nc1 trim1 y trim1 trim1 pmos_lvt l=20n nfin=2 $ binary weight
Nc2 trim2 y trim2 trim2 pmos_lvt l=20n nfin=4 $ binary weight
Nc3 trim3 y trim3 trim3 pmos_lvt l=20n nfin=8 $ binary weight
Nc4 trim4 y trim4 trim4 pmos_lvt l=20n nfin=16 $ binary weight
Nc5 trim5 y trim5 trim5 pmos_lvt l=20n nfin=32 $ binary weight
Nc6 trim6 y trim6 trim6 pmos_lvt l=20n nfin=64 $ binary weight
Nc7 trim7 y trim7 trim7 pmos_lvt l=20n nfin=128 $ binary weight
Nc8 trim8 y trim8 trim8 pmos_lvt l=20n nfin=256 $ binary weight

* output stages
Np3 b y vdd vdd pmos_lvt l=20n nfin=2 $ small gate on the loaded node
Nn3 b y vss vss nmos_lvt l=20n nfin=2 $ small gate on the loaded node
Np4 out b vdd vdd pmos_lvt l=20n nfin=3 $ drives the flop clock pin
Nn4 out b vss vss nmos_lvt l=20n nfin=3 $ drives the flop clock pin

* wire loads
Cw_a a vss {cwire*cspread}
Cw_y y vss {cwire*cspread}
Cw_b b vss {cwire*cspread}
Cw_out out vss {cwire*cspread}

.ends gc_dly
