* gc_apd sense-amplifier aperture detector

.subckt gc_apd ref fb apw early vdd vss

* input inverters
Npri ref_n ref vdd vdd pmos_lvt l=20n nfin=2 $ fixed pin load, copied on gc_dco's dummy outputs
Nnri ref_n ref vss vss nmos_lvt l=20n nfin=2 $ fixed pin load, copied on gc_dco's dummy outputs
Npfi fb_n fb vdd vdd pmos_lvt l=20n nfin=2 $ same as the ref input
Nnfi fb_n fb vss vss nmos_lvt l=20n nfin=2 $ same as the ref input

* tail, on while apw is high
* apw rises well before the edges, while ref_n and fb_n are still low. No current flows until an
* input rises, so the first input to rise starts the decision and apw times nothing in it.
Ntail tail apw vss vss nmos_lvt l=20n nfin=8 $ keeps tail near vss while both sides pull

* input pair
Nir xr ref_n tail vss nmos_lvt l=20n nfin=4 $ gate near the dummy's 2+2 fin load
Nif xf fb_n tail vss nmos_lvt l=20n nfin=4 $ same as the ref side

* cross-coupled pair
Nlr outr outf xr vss nmos_lvt l=20n nfin=4 $ passes the input pair's current at once
Nlf outf outr xf vss nmos_lvt l=20n nfin=4 $ same as the ref side
Nkr outr outf vdd vdd pmos_lvt l=20n nfin=2 $ holds the losing side high
Nkf outf outr vdd vdd pmos_lvt l=20n nfin=2 $ same as the ref side

* precharge while apw is low
Nprr outr apw vdd vdd pmos_lvt l=20n nfin=2 $ resets in well under a ring period
Nprf outf apw vdd vdd pmos_lvt l=20n nfin=2 $ same as the ref side
Npxr xr apw vdd vdd pmos_lvt l=20n nfin=1 $ clears the input pair's drain
Npxf xf apw vdd vdd pmos_lvt l=20n nfin=1 $ same as the ref side

* output inverters
* The set-reset latch loads outr and outf differently after each decision, so each side drives
* one inverter of its own and the latch sits behind them.
Npsr setr outr vdd vdd pmos_lvt l=20n nfin=1 $ light load on the latch node
Nnsr setr outr vss vss nmos_lvt l=20n nfin=1 $ light load on the latch node
Npsf setf outf vdd vdd pmos_lvt l=20n nfin=1 $ same as the ref side
Nnsf setf outf vss vss nmos_lvt l=20n nfin=1 $ same as the ref side

* set-reset latch, holds the decision through the precharge
* early = 1 when setr rose, that is when ref fell first.
Nhp1 hold_s setf vdd vdd pmos_lvt l=20n nfin=2 $ stacked pair against the nfin=1 pull-down
Nhp2 hold hold_n hold_s vdd pmos_lvt l=20n nfin=2 $ stacked pair against the nfin=1 pull-down
Nhn1 hold setf vss vss nmos_lvt l=20n nfin=1 $ minimum, the set line is full swing
Nhn2 hold hold_n vss vss nmos_lvt l=20n nfin=1 $ minimum, only holds the state
Ngp1 hold_ns setr vdd vdd pmos_lvt l=20n nfin=2 $ stacked pair against the nfin=1 pull-down
Ngp2 hold_n hold hold_ns vdd pmos_lvt l=20n nfin=2 $ stacked pair against the nfin=1 pull-down
Ngn1 hold_n setr vss vss nmos_lvt l=20n nfin=1 $ minimum, the set line is full swing
Ngn2 hold_n hold vss vss nmos_lvt l=20n nfin=1 $ minimum, only holds the state

* output buffer
Npo early hold_n vdd vdd pmos_lvt l=20n nfin=2 $ kit flop D pin and the wire to it
Nno early hold_n vss vss nmos_lvt l=20n nfin=2 $ kit flop D pin and the wire to it
Npd hold_d hold vdd vdd pmos_lvt l=20n nfin=2 $ loads hold like the buffer loads hold_n
Nnd hold_d hold vss vss nmos_lvt l=20n nfin=2 $ loads hold like the buffer loads hold_n

* wire loads
Cw_ref_n ref_n vss {cwire*cspread}
Cw_fb_n fb_n vss {cwire*cspread}
Cw_tail tail vss {cwire*cspread}
Cw_xr xr vss {cwire*cspread}
Cw_xf xf vss {cwire*cspread}
Cw_outr outr vss {cwire*cspread}
Cw_outf outf vss {cwire*cspread}
Cw_setr setr vss {cwire*cspread}
Cw_setf setf vss {cwire*cspread}
Cw_hold_s hold_s vss {cwire*cspread}
Cw_hold_ns hold_ns vss {cwire*cspread}
Cw_hold hold vss {cwire*cspread}
Cw_hold_n hold_n vss {cwire*cspread}
Cw_hold_d hold_d vss {cwire*cspread}
Cw_early early vss {cwire*cspread}

.ends gc_apd
