* gc_apd aperture phase detector

.subckt gc_apd ref fb apw early vdd vss

* input buffers
* The input stages set most of the offset. Each is stacked two high on both sides, which spreads
* the threshold error over four devices in place of two.
Npr1 ref_pm ref vdd vdd pmos_lvt l=20n nfin=3 $ three fins balance the pmos and nmos weights
Npr2 ref_n ref ref_pm vdd pmos_lvt l=20n nfin=3 $ three fins balance the pmos and nmos weights
Nnr1 ref_n ref ref_nm vss nmos_lvt l=20n nfin=2 $ input load near one ring gate
Nnr2 ref_nm ref vss vss nmos_lvt l=20n nfin=2 $ input load near one ring gate
Npf1 fb_pm fb vdd vdd pmos_lvt l=20n nfin=3 $ same as the ref buffer
Npf2 fb_n fb fb_pm vdd pmos_lvt l=20n nfin=3 $ same as the ref buffer
Nnf1 fb_n fb fb_nm vss nmos_lvt l=20n nfin=2 $ same as the ref buffer
Nnf2 fb_nm fb vss vss nmos_lvt l=20n nfin=2 $ same as the ref buffer

* edge arbiter
Npa1 ref_pa ref_n vdd vdd pmos_lvt l=20n nfin=2 $ series pair, so two fins
Npa2 ref_win fb_win ref_pa vdd pmos_lvt l=20n nfin=2 $ series pair, so two fins
Nna1 ref_win ref_n vss vss nmos_lvt l=20n nfin=1 $ minimum, the pmos pair sets the rise
Nna2 ref_win fb_win vss vss nmos_lvt l=20n nfin=1 $ minimum, holds the loser low
Npb1 fb_pa fb_n vdd vdd pmos_lvt l=20n nfin=2 $ series pair, so two fins
Npb2 fb_win ref_win fb_pa vdd pmos_lvt l=20n nfin=2 $ series pair, so two fins
Nnb1 fb_win fb_n vss vss nmos_lvt l=20n nfin=1 $ minimum, the pmos pair sets the rise
Nnb2 fb_win ref_win vss vss nmos_lvt l=20n nfin=1 $ minimum, holds the loser low

* arrival copies
Npc ref_p ref_n vdd vdd pmos_lvt l=20n nfin=2 $ drives the capture stack
Nnc ref_p ref_n vss vss nmos_lvt l=20n nfin=2 $ drives the capture stack
Npd fb_p fb_n vdd vdd pmos_lvt l=20n nfin=2 $ drives the capture stack
Nnd fb_p fb_n vss vss nmos_lvt l=20n nfin=2 $ drives the capture stack

* capture stacks
* A grant is written only once the other edge has also arrived. When fb falls again with ref
* still high, the arbiter hands the grant to ref, and this keeps that from reaching the latch.
* The grant sits at the bottom of each stack, away from the latch nodes, to keep the latch
* state from loading the arbiter.
Nns1 hold_n apw set_s1 vss nmos_lvt l=20n nfin=4 $ flips the keeper before apw falls at ss
Nns2 set_s1 fb_p set_s2 vss nmos_lvt l=20n nfin=4 $ flips the keeper before apw falls at ss
Nns3 set_s2 ref_win vss vss nmos_lvt l=20n nfin=2 $ light load on the arbiter
Nnt1 hold apw reset_s1 vss nmos_lvt l=20n nfin=4 $ flips the keeper before apw falls at ss
Nnt2 reset_s1 ref_p reset_s2 vss nmos_lvt l=20n nfin=4 $ flips the keeper before apw falls at ss
Nnt3 reset_s2 fb_win vss vss nmos_lvt l=20n nfin=2 $ light load on the arbiter

* decision latch
Nph1 hold hold_n vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper
Nnh1 hold hold_n vss vss nmos_lvt l=20n nfin=1 $ minimum, only holds the state
Nph2 hold_n hold vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper
Nnh2 hold_n hold vss vss nmos_lvt l=20n nfin=1 $ minimum, only holds the state

* output buffer
Npo early hold_n vdd vdd pmos_lvt l=20n nfin=2 $ logic input and wire
Nno early hold_n vss vss nmos_lvt l=20n nfin=2 $ logic input and wire

* wire loads
Cw_ref_pm ref_pm vss {cwire*cspread}
Cw_ref_nm ref_nm vss {cwire*cspread}
Cw_ref_n ref_n vss {cwire*cspread}
Cw_fb_pm fb_pm vss {cwire*cspread}
Cw_fb_nm fb_nm vss {cwire*cspread}
Cw_fb_n fb_n vss {cwire*cspread}
Cw_ref_pa ref_pa vss {cwire*cspread}
Cw_fb_pa fb_pa vss {cwire*cspread}
Cw_ref_win ref_win vss {cwire*cspread}
Cw_fb_win fb_win vss {cwire*cspread}
Cw_ref_p ref_p vss {cwire*cspread}
Cw_fb_p fb_p vss {cwire*cspread}
Cw_set_s1 set_s1 vss {cwire*cspread}
Cw_set_s2 set_s2 vss {cwire*cspread}
Cw_reset_s1 reset_s1 vss {cwire*cspread}
Cw_reset_s2 reset_s2 vss {cwire*cspread}
Cw_hold hold vss {cwire*cspread}
Cw_hold_n hold_n vss {cwire*cspread}
Cw_early early vss {cwire*cspread}

.ends gc_apd
