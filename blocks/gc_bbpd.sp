* gc_bbpd bang-bang phase detector

.subckt gc_bbpd ref_dly fb_div early vdd vss

* TSPC input stage, transparent while ref_dly is low
* No node keeps the previous decision, so the flip point does not depend on it. A static
* master latch gave 3.4 ps of hysteresis, and a keeper on q 2.6 ps, each a slow limit cycle
* in the loop. q is dynamic for the 2 ns that the logic takes to sample it.
Np1 x1 fb_div vdd vdd pmos_lvt l=20n nfin=2 $ light load on fb_div
Np2 x ref_dly x1 vdd pmos_lvt l=20n nfin=2 $ cuts x off at the clock edge
Nn1 x fb_div vss vss nmos_lvt l=20n nfin=1 $ pulls x low while fb_div is high

* precharged second stage, evaluates on the ref_dly rise
Np3 y ref_dly vdd vdd pmos_lvt l=20n nfin=2 $ precharges y every cycle
Nn2 y x y1 vss nmos_lvt l=20n nfin=2 $ evaluates within 10 ps
Nn3 y1 ref_dly vss vss nmos_lvt l=20n nfin=2 $ evaluates within 10 ps

* third stage, drives q (the inverse of fb_div at the edge) while ref_dly is high
Np4 q y vdd vdd pmos_lvt l=20n nfin=2 $ drives the output buffer
Nn4 q ref_dly q1 vss nmos_lvt l=20n nfin=2 $ drives the output buffer
Nn5 q1 y vss vss nmos_lvt l=20n nfin=2 $ drives the output buffer

* output buffer
Npo early q vdd vdd pmos_lvt l=20n nfin=2 $ drives the wire to the logic
Nno early q vss vss nmos_lvt l=20n nfin=2 $ drives the wire to the logic

* wire loads
Cw_x1 x1 vss {cwire*cspread}
Cw_x x vss {cwire*cspread}
Cw_y y vss {cwire*cspread}
Cw_y1 y1 vss {cwire*cspread}
Cw_q q vss {cwire*cspread}
Cw_q1 q1 vss {cwire*cspread}
Cw_early early vss {cwire*cspread}

.ends gc_bbpd
