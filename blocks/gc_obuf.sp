* gc_obuf output buffer

.subckt gc_obuf in out vdd vss

* tapered chain
Np1 s1 in vdd vdd pmos_lvt l=20n nfin=2 $ light load on ck
Nn1 s1 in vss vss nmos_lvt l=20n nfin=2 $ light load on ck
Np2 s2 s1 vdd vdd pmos_lvt l=20n nfin=5 $ taper of about 2.5
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=5 $ taper of about 2.5
Np3 s3 s2 vdd vdd pmos_lvt l=20n nfin=12 $ taper of about 2.5
Nn3 s3 s2 vss vss nmos_lvt l=20n nfin=12 $ taper of about 2.5
Np4 out s3 vdd vdd pmos_lvt l=20n nfin=28 $ drives 20 fF at 4 GHz
Nn4 out s3 vss vss nmos_lvt l=20n nfin=28 $ drives 20 fF at 4 GHz

* wire loads
Cw_s1 s1 vss {cwire*cspread}
Cw_s2 s2 vss {cwire*cspread}
Cw_s3 s3 vss {cwire*cspread}
Cw_out out vss {cwire*cspread}

.ends gc_obuf
