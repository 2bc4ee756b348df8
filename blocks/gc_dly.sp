* gc_dly realignment delay line

.subckt gc_dly in out trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd vss

* loaded stage
Np1 y in vdd vdd pmos_lvt l=20n nfin=8 $ sets the full range
Nn1 y in vss vss nmos_lvt l=20n nfin=4 $ resets y between reference edges

* switched loads
* A high trim bit puts its pmos in inversion while y is low, which loads the rising edge of y.
* Every load has the same length, so the weights follow nfin at every corner.
Nc0 trim0 y trim0 vdd pmos_lvt l=40n nfin=1 $ unit load
Nc1 trim1 y trim1 vdd pmos_lvt l=40n nfin=2 $ binary weight
Nc2 trim2 y trim2 vdd pmos_lvt l=40n nfin=4 $ binary weight
Nc3 trim3 y trim3 vdd pmos_lvt l=40n nfin=8 $ binary weight
Nc4 trim4 y trim4 vdd pmos_lvt l=40n nfin=16 $ binary weight
Nc5 trim5 y trim5 vdd pmos_lvt l=40n nfin=32 $ binary weight
Nc6 trim6 y trim6 vdd pmos_lvt l=40n nfin=64 $ binary weight
Nc7 trim7 y trim7 vdd pmos_lvt l=40n nfin=128 $ binary weight
Nc8 trim8 y trim8 vdd pmos_lvt l=40n nfin=256 $ binary weight

* output stages
Np2 b y vdd vdd pmos_lvt l=20n nfin=2 $ small gate on the loaded node
Nn2 b y vss vss nmos_lvt l=20n nfin=2 $ small gate on the loaded node
Np3 out b vdd vdd pmos_lvt l=20n nfin=3 $ drives the flop clock pin
Nn3 out b vss vss nmos_lvt l=20n nfin=3 $ drives the flop clock pin

* wire loads
Cw_y y vss {cwire*cspread}
Cw_b b vss {cwire*cspread}
Cw_out out vss {cwire*cspread}

.ends gc_dly
