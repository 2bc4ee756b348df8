* gc_refbuf reference buffer

.subckt gc_refbuf ref ref_inj ref_pd lck vdd vss

* injection path
* inj_a, Rinj and Cinj copy gc_dco's inv2, Rr2 and the load on r2 at the 4 GHz code at tt, so
* the copied last stage sees an edge like r2's and ref_inj rises like fb. Keep them in step
* with gc_dco. The r2 load follows the band in use, so the match holds best at tt.
Npa inj_a ref vdd vdd pmos_lvt l=20n nfin=24 $ its own on-resistance small beside Rinj
Nna inj_a ref vss vss nmos_lvt l=20n nfin=24 $ its own on-resistance small beside Rinj
Rinj inj_a inj_b {2250*rspread}
Cinj inj_b vss {21.7f*cspread}
Npi ref_inj inj_b vdd vdd pmos_lvt l=20n nfin=24 $ copy of the ring's inv3
Nni ref_inj inj_b vss vss nmos_lvt l=20n nfin=24 $ copy of the ring's inv3

* replica of the divider's fb input
Npr rep ref_inj vdd vdd pmos_lvt l=20n nfin=2 $ same as gc_div's first stage
Nnr rep ref_inj vss vss nmos_lvt l=20n nfin=2 $ same as gc_div's first stage

* delay line input
* ref_inj's delay is mostly Rinj and Cinj, so it follows rspread and cspread, while gc_dly and
* gc_div follow the transistors. Rpd and Cpd give ref_pd about a quarter of that RC, which keeps
* the realignment need inside gc_dly's range when the passives and transistors spread apart.
* A whole copy of Rinj and Cinj would put ref_dly 56 ps behind ref_inj at trim 0 at tt, more
* than the divider's delay and the detector's offset (39 ps), so no trim code could balance.
* The 16-fin gates on ref slow its edge and add about 0.5 ps to ref_inj's delay at tt.
Npb pd_b ref vdd vdd pmos_lvt l=20n nfin=16 $ on-resistance a tenth of Rpd, so Rpd sets the edge
Nnb pd_b ref vss vss nmos_lvt l=20n nfin=16 $ on-resistance a tenth of Rpd, so Rpd sets the edge
Rpd pd_b pd_c {9000*rspread} $ with Cpd, a quarter of the injection RC's share of the delay
Cpd pd_c vss {0.75f*cspread} $ the share of the node's load that follows cspread
Npp ref_pd pd_c vdd vdd pmos_lvt l=20n nfin=16 $ fast ref_pd edge, least gate delay at ss
Nnp ref_pd pd_c vss vss nmos_lvt l=20n nfin=16 $ fast ref_pd edge, least gate delay at ss

* logic clock
Npl lck ref vdd vdd pmos_lvt l=20n nfin=2 $ 0.5 fF of logic input
Nnl lck ref vss vss nmos_lvt l=20n nfin=2 $ 0.5 fF of logic input

* wire loads
Cw_inj_a inj_a vss {cwire*cspread}
Cw_inj_b inj_b vss {cwire*cspread}
Cw_ref_inj ref_inj vss {cwire*cspread}
Cw_rep rep vss {cwire*cspread}
Cw_pd_b pd_b vss {cwire*cspread}
Cw_pd_c pd_c vss {cwire*cspread}
Cw_ref_pd ref_pd vss {cwire*cspread}
Cw_lck lck vss {cwire*cspread}

.ends gc_refbuf
