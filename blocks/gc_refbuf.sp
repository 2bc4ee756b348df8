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
Npb pd_b ref vdd vdd pmos_lvt l=20n nfin=2 $ small load on the 200 ohm source
Nnb pd_b ref vss vss nmos_lvt l=20n nfin=2 $ small load on the 200 ohm source
Npp ref_pd pd_b vdd vdd pmos_lvt l=20n nfin=3 $ drives gc_dly and its wire
Nnp ref_pd pd_b vss vss nmos_lvt l=20n nfin=3 $ drives gc_dly and its wire

* logic clock
Npl lck ref vdd vdd pmos_lvt l=20n nfin=2 $ 0.5 fF of logic input
Nnl lck ref vss vss nmos_lvt l=20n nfin=2 $ 0.5 fF of logic input

* wire loads
Cw_inj_a inj_a vss {cwire*cspread}
Cw_inj_b inj_b vss {cwire*cspread}
Cw_ref_inj ref_inj vss {cwire*cspread}
Cw_rep rep vss {cwire*cspread}
Cw_pd_b pd_b vss {cwire*cspread}
Cw_ref_pd ref_pd vss {cwire*cspread}
Cw_lck lck vss {cwire*cspread}

.ends gc_refbuf
