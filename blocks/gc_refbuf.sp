* gc_refbuf reference buffer

.subckt gc_refbuf ref ref_inj ref_pd lck vdd vss

* injection path
* Four extra stages hold ref_inj back so that the delay line settles near mid-code. They cost
* less jitter than a slower edge would.
Npd1 inj_d1 ref vdd vdd pmos_lvt l=20n nfin=2 $ sharp edges in the delay stages
Nnd1 inj_d1 ref vss vss nmos_lvt l=20n nfin=2 $ sharp edges in the delay stages
Npd2 inj_d2 inj_d1 vdd vdd pmos_lvt l=20n nfin=2 $ sharp edges in the delay stages
Nnd2 inj_d2 inj_d1 vss vss nmos_lvt l=20n nfin=2 $ sharp edges in the delay stages
Npd3 inj_d3 inj_d2 vdd vdd pmos_lvt l=20n nfin=2 $ sharp edges in the delay stages
Nnd3 inj_d3 inj_d2 vss vss nmos_lvt l=20n nfin=2 $ sharp edges in the delay stages
Npd4 inj_d4 inj_d3 vdd vdd pmos_lvt l=20n nfin=2 $ sharp edges in the delay stages
Nnd4 inj_d4 inj_d3 vss vss nmos_lvt l=20n nfin=2 $ sharp edges in the delay stages
Npa inj_b inj_d4 vdd vdd pmos_lvt l=20n nfin=2 $ edge into the last stage like the ring's r2
Nna inj_b inj_d4 vss vss nmos_lvt l=20n nfin=2 $ edge into the last stage like the ring's r2
Npi ref_inj inj_b vdd vdd pmos_lvt l=20n nfin=2 $ copy of the ring's inv3
Nni ref_inj inj_b vss vss nmos_lvt l=20n nfin=2 $ copy of the ring's inv3

* replica of the divider's fb input
Npr rep ref_inj vdd vdd pmos_lvt l=20n nfin=2 $ same as gc_div's first stage
Nnr rep ref_inj vss vss nmos_lvt l=20n nfin=2 $ same as gc_div's first stage

* delay line input
* ref_pd is the inverted reference, because gc_dly inverts and one stage less here keeps
* the trim centred.
Npp ref_pd ref vdd vdd pmos_lvt l=20n nfin=4 $ drives the 12-fin first stage of gc_dly
Nnp ref_pd ref vss vss nmos_lvt l=20n nfin=4 $ drives the 12-fin first stage of gc_dly

* logic clock
Npl lck ref vdd vdd pmos_lvt l=20n nfin=2 $ 0.5 fF of logic input
Nnl lck ref vss vss nmos_lvt l=20n nfin=2 $ 0.5 fF of logic input

* wire loads
Cw_inj_d1 inj_d1 vss {cwire*cspread}
Cw_inj_d2 inj_d2 vss {cwire*cspread}
Cw_inj_d3 inj_d3 vss {cwire*cspread}
Cw_inj_d4 inj_d4 vss {cwire*cspread}
Cw_inj_b inj_b vss {cwire*cspread}
Cw_ref_inj ref_inj vss {cwire*cspread}
Cw_rep rep vss {cwire*cspread}
Cw_ref_pd ref_pd vss {cwire*cspread}
Cw_lck lck vss {cwire*cspread}

.ends gc_refbuf
