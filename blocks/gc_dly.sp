* gc_dly realignment delay line

.subckt gc_dly in out trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 vdd vss

* input buffer
Np1 a in vdd vdd pmos_lvt l=20n nfin=2 $ light load on ref_pd
Nn1 a in vss vss nmos_lvt l=20n nfin=2 $ light load on ref_pd

* loaded stage
Np2 y a vdd vdd pmos_lvt l=20n nfin=4 $ sets the range, 50 ps at ff
Nn2 y a vss vss nmos_lvt l=20n nfin=4 $ resets y between reference edges

* bit drivers
* Each trim pin drives only the gates of its bit's first inverter, so the delay does not
* depend on the logic output that holds the code. The second inverter holds the bit's load
* node (l0 to l8) and takes the loads' channel charge on every edge of y. It has one fin for
* four fins of load in every bit from trim2 up, so all those weights lose the same fraction
* to it. trim0 and trim1 get the minimum of one fin, which is stronger than that ratio.
Npf0 tb0 trim0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static gate load on trim0
Nnf0 tb0 trim0 vss vss nmos_lvt l=20n nfin=1 $ minimum, static gate load on trim0
Nph0 l0 tb0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one cell below the unit
Nnh0 l0 tb0 vss vss nmos_lvt l=20n nfin=1 $ minimum, one cell below the unit
Npf1 tb1 trim1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nnf1 tb1 trim1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nph1 l1 tb1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, one cell below the unit
Nnh1 l1 tb1 vss vss nmos_lvt l=20n nfin=1 $ minimum, one cell below the unit
Npf2 tb2 trim2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nnf2 tb2 trim2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nph2 l2 tb2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 unit
Nnh2 l2 tb2 vss vss nmos_lvt l=20n nfin=1 $ 1 unit
Npf3 tb3 trim3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nnf3 tb3 trim3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nph3 l3 tb3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 units
Nnh3 l3 tb3 vss vss nmos_lvt l=20n nfin=2 $ 2 units
Npf4 tb4 trim4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nnf4 tb4 trim4 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nph4 l4 tb4 vdd vdd pmos_lvt l=20n nfin=4 $ 4 units
Nnh4 l4 tb4 vss vss nmos_lvt l=20n nfin=4 $ 4 units
Npf5 tb5 trim5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nnf5 tb5 trim5 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nph5 l5 tb5 vdd vdd pmos_lvt l=20n nfin=8 $ 8 units
Nnh5 l5 tb5 vss vss nmos_lvt l=20n nfin=8 $ 8 units
Npf6 tb6 trim6 vdd vdd pmos_lvt l=20n nfin=2 $ an eighth of the second inverter, for quick code changes
Nnf6 tb6 trim6 vss vss nmos_lvt l=20n nfin=2 $ an eighth of the second inverter, for quick code changes
Nph6 l6 tb6 vdd vdd pmos_lvt l=20n nfin=16 $ 16 units
Nnh6 l6 tb6 vss vss nmos_lvt l=20n nfin=16 $ 16 units
Npf7 tb7 trim7 vdd vdd pmos_lvt l=20n nfin=4 $ an eighth of the second inverter, for quick code changes
Nnf7 tb7 trim7 vss vss nmos_lvt l=20n nfin=4 $ an eighth of the second inverter, for quick code changes
Nph7 l7 tb7 vdd vdd pmos_lvt l=20n nfin=32 $ 32 units
Nnh7 l7 tb7 vss vss nmos_lvt l=20n nfin=32 $ 32 units
Npf8 tb8 trim8 vdd vdd pmos_lvt l=20n nfin=8 $ an eighth of the second inverter, for quick code changes
Nnf8 tb8 trim8 vss vss nmos_lvt l=20n nfin=8 $ an eighth of the second inverter, for quick code changes
Nph8 l8 tb8 vdd vdd pmos_lvt l=20n nfin=64 $ 64 units
Nnh8 l8 tb8 vss vss nmos_lvt l=20n nfin=64 $ 64 units

* switched loads
* Each load is a pmos with its gate on y and source, drain and well on its bit's load node.
* A high bit puts it in inversion while y is low, so it loads the rising edge of y. All loads
* share one length, so the weights follow nfin at every corner. Keep them at l=20n, because
* at l=40n the 256-fin load stalled the transient at some codes.
Nc0 l0 y l0 l0 pmos_lvt l=20n nfin=1 $ LSB
Nc1 l1 y l1 l1 pmos_lvt l=20n nfin=2 $ binary weight
Nc2 l2 y l2 l2 pmos_lvt l=20n nfin=4 $ 1 unit of 4 fins
Nc3 l3 y l3 l3 pmos_lvt l=20n nfin=8 $ 2 units
Nc4 l4 y l4 l4 pmos_lvt l=20n nfin=16 $ 4 units
Nc5 l5 y l5 l5 pmos_lvt l=20n nfin=32 $ 8 units
Nc6 l6 y l6 l6 pmos_lvt l=20n nfin=64 $ 16 units
Nc7 l7 y l7 l7 pmos_lvt l=20n nfin=128 $ 32 units
Nc8 l8 y l8 l8 pmos_lvt l=20n nfin=256 $ 64 units

* output stages
Np3 b y vdd vdd pmos_lvt l=20n nfin=2 $ small gate on the loaded node
Nn3 b y vss vss nmos_lvt l=20n nfin=2 $ small gate on the loaded node
Np4 out b vdd vdd pmos_lvt l=20n nfin=3 $ drives the flop clock pin
Nn4 out b vss vss nmos_lvt l=20n nfin=3 $ drives the flop clock pin

* wire loads
* Load nodes carry one wire load per unit, as the units would if drawn apart.
Cw_a a vss {cwire*cspread}
Cw_y y vss {cwire*cspread}
Cw_b b vss {cwire*cspread}
Cw_out out vss {cwire*cspread}
Cw_tb0 tb0 vss {cwire*cspread}
Cw_tb1 tb1 vss {cwire*cspread}
Cw_tb2 tb2 vss {cwire*cspread}
Cw_tb3 tb3 vss {cwire*cspread}
Cw_tb4 tb4 vss {cwire*cspread}
Cw_tb5 tb5 vss {cwire*cspread}
Cw_tb6 tb6 vss {cwire*cspread}
Cw_tb7 tb7 vss {cwire*cspread}
Cw_tb8 tb8 vss {cwire*cspread}
Cw_l0 l0 vss {cwire*cspread}
Cw_l1 l1 vss {cwire*cspread}
Cw_l2 l2 vss {cwire*cspread}
Cw_l3 l3 vss {2*cwire*cspread}
Cw_l4 l4 vss {4*cwire*cspread}
Cw_l5 l5 vss {8*cwire*cspread}
Cw_l6 l6 vss {16*cwire*cspread}
Cw_l7 l7 vss {32*cwire*cspread}
Cw_l8 l8 vss {64*cwire*cspread}

.ends gc_dly
