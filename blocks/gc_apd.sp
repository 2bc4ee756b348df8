* gc_apd aperture phase detector

.subckt gc_apd ref fb apw early vdd vss

* input buffers
Npr1 ref_pm ref vdd vdd pmos_lvt l=20n nfin=2 $ stacked pair, see note
Npr2 ref_n ref ref_pm vdd pmos_lvt l=20n nfin=2 $ stacked pair, see note
Nnr1 ref_n ref ref_nm vss nmos_lvt l=20n nfin=2 $ stacked pair, see note
Nnr2 ref_nm ref vss vss nmos_lvt l=20n nfin=2 $ stacked pair, see note
Npf1 fb_pm fb vdd vdd pmos_lvt l=20n nfin=2 $ same as the ref buffer
Npf2 fb_n fb fb_pm vdd pmos_lvt l=20n nfin=2 $ same as the ref buffer
Nnf1 fb_n fb fb_nm vss nmos_lvt l=20n nfin=2 $ same as the ref buffer
Nnf2 fb_nm fb vss vss nmos_lvt l=20n nfin=2 $ same as the ref buffer

* edge arbiter
Npa1 ref_pa ref_n vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Npa2 ref_win fb_win ref_pa vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nna1 ref_win ref_n vss vss nmos_lvt l=20n nfin=1
Nna2 ref_win fb_win vss vss nmos_lvt l=20n nfin=1
Npb1 fb_pa fb_n vdd vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Npb2 fb_win ref_win fb_pa vdd pmos_lvt l=20n nfin=2 $ series pair, doubled
Nnb1 fb_win fb_n vss vss nmos_lvt l=20n nfin=1
Nnb2 fb_win ref_win vss vss nmos_lvt l=20n nfin=1

* arrival copies
Npc ref_p ref_n vdd vdd pmos_lvt l=20n nfin=1
Nnc ref_p ref_n vss vss nmos_lvt l=20n nfin=1
Npd fb_p fb_n vdd vdd pmos_lvt l=20n nfin=1
Nnd fb_p fb_n vss vss nmos_lvt l=20n nfin=1

* capture stacks
* A grant is written only after the other edge has also arrived, so the arbiter
* flipping when fb falls again never reaches the latch.
Nns1 hold_n ref_win set_s1 vss nmos_lvt l=20n nfin=2 $ overrides the keeper
Nns2 set_s1 fb_p set_s2 vss nmos_lvt l=20n nfin=2 $ overrides the keeper
Nns3 set_s2 apw vss vss nmos_lvt l=20n nfin=2 $ overrides the keeper
Nnt1 hold fb_win reset_s1 vss nmos_lvt l=20n nfin=2 $ overrides the keeper
Nnt2 reset_s1 ref_p reset_s2 vss nmos_lvt l=20n nfin=2 $ overrides the keeper
Nnt3 reset_s2 apw vss vss nmos_lvt l=20n nfin=2 $ overrides the keeper

* decision latch
Nph1 hold hold_n vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper
Nnh1 hold hold_n vss vss nmos_lvt l=20n nfin=1
Nph2 hold_n hold vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper
Nnh2 hold_n hold vss vss nmos_lvt l=20n nfin=1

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
