* gc_div injection divider

.subckt gc_div ck fb n0 n1 n2 n3 n4 inj_en selb apw fb_div ck_early fb_count vdd vss

* delay the early clock tap
* ck_early comes from mxd, ahead of Rmx, about 37 ps before mx crosses. Four inverters place the
* close near the middle of fb's high half.
Nkwp ckw_a ck_early vdd vdd pmos_lvt l=20n nfin=1 $ slow first stages set the delay
Nkwn ckw_a ck_early vss vss nmos_lvt l=20n nfin=1 $ slow first stages set the delay
Nkwbp ckw_b ckw_a vdd vdd pmos_lvt l=20n nfin=1 $ slow first stages set the delay
Nkwbn ckw_b ckw_a vss vss nmos_lvt l=20n nfin=1 $ slow first stages set the delay
Nkwcp ckw_n ckw_b vdd vdd pmos_lvt l=20n nfin=2
Nkwcn ckw_n ckw_b vss vss nmos_lvt l=20n nfin=2
Nkw2p ckw ckw_n vdd vdd pmos_lvt l=20n nfin=6 $ drives the 16-fin close pair
Nkw2n ckw ckw_n vss vss nmos_lvt l=20n nfin=6 $ drives the 16-fin close pair

* buffer fb
* The load on fb is one inverter of pmos_lvt and nmos_lvt, nfin=2 each, copied on ref_inj in
* gc_refbuf. Its output drives one more inverter and nothing else, because the window gate and
* the fb_div flop load their clock differently in the window cycle.
Nfbp fb_n fb vdd vdd pmos_lvt l=20n nfin=2 $ matched by the replica on ref_inj
Nfbn fb_n fb vss vss nmos_lvt l=20n nfin=2 $ matched by the replica on ref_inj
Nfb2p fb_p fb_n vdd vdd pmos_lvt l=20n nfin=10 $ drives the window gate
Nfb2n fb_p fb_n vss vss nmos_lvt l=20n nfin=10 $ drives the window gate
Nfb3p fb_nn fb_p vdd vdd pmos_lvt l=20n nfin=2 $ clocks the fb_div flop
Nfb3n fb_nn fb_p vss vss nmos_lvt l=20n nfin=2 $ clocks the fb_div flop

* count bit 0 on every ck rise
Nl0p latch0_s cnt0 vdd vdd pmos_lvt l=20n nfin=2 $ toggles at 6 GHz
Nl0c latch0 ck latch0_s vdd pmos_lvt l=20n nfin=2 $ toggles at 6 GHz
Nl0n latch0 cnt0 vss vss nmos_lvt l=20n nfin=1
Np0c pre0 ck vdd vdd pmos_lvt l=20n nfin=1
Np0x pre0 latch0 pre0_s vss nmos_lvt l=20n nfin=2 $ evaluates within 20 ps
Np0n pre0_s ck vss vss nmos_lvt l=20n nfin=2 $ evaluates within 20 ps
Nc0p cnt0 pre0 vdd vdd pmos_lvt l=20n nfin=2 $ drives bit 1 clock and the compare
Nc0c cnt0 ck cnt0_s vss nmos_lvt l=20n nfin=2 $ drives bit 1 clock and the compare
Nc0n cnt0_s pre0 vss vss nmos_lvt l=20n nfin=2 $ drives bit 1 clock and the compare

* count bits 1 to 4 on the rise of the bit below
* At N = 16 the carry from 15 to 16 passes all five bits, and the compare must still settle in
* the low half of ck before the next rise. At the fastest code with ss devices and passives at
* 0.8 the ring runs at 7.1 GHz, so the stages on that carry (the pre and output stages of bits 1
* to 3, the output pull-down of bit 4) are wide.
Nl1p latch1_s cnt1 vdd vdd pmos_lvt l=20n nfin=1
Nl1c latch1 cnt0 latch1_s vdd pmos_lvt l=20n nfin=1
Nl1n latch1 cnt1 vss vss nmos_lvt l=20n nfin=1
Np1c pre1 cnt0 vdd vdd pmos_lvt l=20n nfin=1
Np1x pre1 latch1 pre1_s vss nmos_lvt l=20n nfin=3 $ carry passes a bit in under 20 ps at ss
Np1n pre1_s cnt0 vss vss nmos_lvt l=20n nfin=3 $ carry passes a bit in under 20 ps at ss
Nc1p cnt1 pre1 vdd vdd pmos_lvt l=20n nfin=4 $ drives the next clock, the compare and the hold stack
Nc1c cnt1 cnt0 cnt1_s vss nmos_lvt l=20n nfin=1
Nc1n cnt1_s pre1 vss vss nmos_lvt l=20n nfin=1

Nl2p latch2_s cnt2 vdd vdd pmos_lvt l=20n nfin=1
Nl2c latch2 cnt1 latch2_s vdd pmos_lvt l=20n nfin=1
Nl2n latch2 cnt2 vss vss nmos_lvt l=20n nfin=1
Np2c pre2 cnt1 vdd vdd pmos_lvt l=20n nfin=1
Np2x pre2 latch2 pre2_s vss nmos_lvt l=20n nfin=3 $ carry passes a bit in under 20 ps at ss
Np2n pre2_s cnt1 vss vss nmos_lvt l=20n nfin=3 $ carry passes a bit in under 20 ps at ss
Nc2p cnt2 pre2 vdd vdd pmos_lvt l=20n nfin=4 $ drives the next clock and the compare
Nc2c cnt2 cnt1 cnt2_s vss nmos_lvt l=20n nfin=1
Nc2n cnt2_s pre2 vss vss nmos_lvt l=20n nfin=1

Nl3p latch3_s cnt3 vdd vdd pmos_lvt l=20n nfin=1
Nl3c latch3 cnt2 latch3_s vdd pmos_lvt l=20n nfin=1
Nl3n latch3 cnt3 vss vss nmos_lvt l=20n nfin=1
Np3c pre3 cnt2 vdd vdd pmos_lvt l=20n nfin=1
Np3x pre3 latch3 pre3_s vss nmos_lvt l=20n nfin=3 $ carry passes a bit in under 20 ps at ss
Np3n pre3_s cnt2 vss vss nmos_lvt l=20n nfin=3 $ carry passes a bit in under 20 ps at ss
Nc3p cnt3 pre3 vdd vdd pmos_lvt l=20n nfin=4 $ drives the next clock, the compare and the hold stack
Nc3c cnt3 cnt2 cnt3_s vss nmos_lvt l=20n nfin=1
Nc3n cnt3_s pre3 vss vss nmos_lvt l=20n nfin=1

Nl4p latch4_s cnt4 vdd vdd pmos_lvt l=20n nfin=1
Nl4c latch4 cnt3 latch4_s vdd pmos_lvt l=20n nfin=1
Nl4n latch4 cnt4 vss vss nmos_lvt l=20n nfin=1
Np4c pre4 cnt3 vdd vdd pmos_lvt l=20n nfin=1
Np4x pre4 latch4 pre4_s vss nmos_lvt l=20n nfin=1
Np4n pre4_s cnt3 vss vss nmos_lvt l=20n nfin=1
Nc4p cnt4 pre4 vdd vdd pmos_lvt l=20n nfin=1
Nc4c cnt4 cnt3 cnt4_s vss nmos_lvt l=20n nfin=3 $ ends the carry from 15 to 16
Nc4n cnt4_s pre4 vss vss nmos_lvt l=20n nfin=3 $ ends the carry from 15 to 16

* restart at count 2 while apw is high
* Each forced node agrees with the stage that drives it, so a clock edge during the force
* is absorbed and nothing moves at release.
Nr0p cnt0 winb vdd vdd pmos_lvt l=20n nfin=2 $ beats the bit 0 output stage
Nr0n pre0 apw vss vss nmos_lvt l=20n nfin=2 $ beats the nfin=1 precharge
Nr1p pre1 winb vdd vdd pmos_lvt l=20n nfin=5 $ beats the nfin=3 evaluate stack
Nr1n latch1 apw vss vss nmos_lvt l=20n nfin=1
Nr2p cnt2 winb vdd vdd pmos_lvt l=20n nfin=2 $ beats the nfin=1 output stage
Nr2n pre2 apw vss vss nmos_lvt l=20n nfin=2 $ beats the nfin=1 precharge
Nr3n pre3 apw vss vss nmos_lvt l=20n nfin=1
Nr4n pre4 apw vss vss nmos_lvt l=20n nfin=1

* compare the count with n in the apw flop
* n2 stands for the inverse of n4, which holds for every legal N.
* Keep the ck device next to win_latch. A data device in its place would share the stack's
* charge onto win_latch while ck is high, and the second stage, which evaluates then, would take it
* for a match.
Nt0n win_latch cnt0 term0 vss nmos_lvt l=20n nfin=1
Nt0k term0 n0 vss vss nmos_lvt l=20n nfin=1
Nt1n win_latch cnt1 term1 vss nmos_lvt l=20n nfin=1
Nt1k term1 n1 vss vss nmos_lvt l=20n nfin=1
Nt2n win_latch cnt2 term2 vss nmos_lvt l=20n nfin=1
Nt3n win_latch cnt3 term2 vss nmos_lvt l=20n nfin=1
Nt2k term2 n2 vss vss nmos_lvt l=20n nfin=1
Nt4n win_latch cnt4 term4 vss nmos_lvt l=20n nfin=1
Nt4k term4 n4 vss vss nmos_lvt l=20n nfin=1
Nu0p win_up1 cnt0 vdd vdd pmos_lvt l=20n nfin=2 $ bit 0 completes the match with time to spare
Nu0k win_up1 n0 vdd vdd pmos_lvt l=20n nfin=4 $ static gate, so it loads no count bit
Nu1p win_up2 cnt1 win_up1 vdd pmos_lvt l=20n nfin=3 $ six-high path of N = 14
Nu1k win_up2 n1 win_up1 vdd pmos_lvt l=20n nfin=4 $ static gate, so it loads no count bit
Nu2p win_up23 cnt2 win_up2 vdd pmos_lvt l=20n nfin=3 $ six-high path of N = 14
Nu3p win_up3 cnt3 win_up23 vdd pmos_lvt l=20n nfin=3 $ six-high path of N = 14
Nu2k win_up3 n2 win_up2 vdd pmos_lvt l=20n nfin=4 $ static gate, so it loads no count bit
Nu4p win_up4 cnt4 win_up3 vdd pmos_lvt l=20n nfin=4 $ last to turn on at N = 16
Nu4k win_up4 n4 win_up3 vdd pmos_lvt l=20n nfin=4 $ static gate, so it loads no count bit
Nuc win_latch ck win_up4 vdd pmos_lvt l=20n nfin=2 $ kept small for the load on ck
Nwpc win_pre ck vdd vdd pmos_lvt l=20n nfin=1
Nwpx win_pre win_latch win_pre_s vss nmos_lvt l=20n nfin=2 $ evaluates within 20 ps
Nwpn win_pre_s ck vss vss nmos_lvt l=20n nfin=2 $ evaluates within 20 ps
Nwop apw win_pre vdd vdd pmos_lvt l=20n nfin=3 $ drives the gc_apd arm input and eight gates
Nwoc apw ck apw_s vss nmos_lvt l=20n nfin=2 $ stacked pair matches the nfin=3 pull-up
Nwon apw_s win_pre vss vss nmos_lvt l=20n nfin=2 $ stacked pair matches the nfin=3 pull-up
Nwbp winb apw vdd vdd pmos_lvt l=20n nfin=3 $ drives five gates and the window gate
Nwbn winb apw vss vss nmos_lvt l=20n nfin=3 $ drives five gates and the window gate

* take inj_en when apw falls
Nil inj_latch_s inj_en vdd vdd pmos_lvt l=20n nfin=1
Nic inj_latch winb inj_latch_s vdd pmos_lvt l=20n nfin=1
Nin inj_latch inj_en vss vss nmos_lvt l=20n nfin=1
Nipc inj_pre winb vdd vdd pmos_lvt l=20n nfin=1
Nipx inj_pre inj_latch inj_pre_s vss nmos_lvt l=20n nfin=1
Nipn inj_pre_s winb vss vss nmos_lvt l=20n nfin=1
Niop inj_off inj_pre vdd vdd pmos_lvt l=20n nfin=1
Nioc inj_off winb inj_off_s vss nmos_lvt l=20n nfin=1
Nion inj_off_s inj_pre vss vss nmos_lvt l=20n nfin=1

* open the window after the fb fall, close it on the ckw rise
* fb_p falls two gates after fb, which puts the open near the middle of fb's low half from 3.5
* to 4.75 GHz. The ckw pull-up only holds open high between the fb_p rise and the ckw rise, so
* it is minimum size.
Nsp1 open_s1 winb vdd vdd pmos_lvt l=20n nfin=24 $ three-high stack drives the skewed selb inverter
Nsp2 open_s2 inj_off open_s1 vdd pmos_lvt l=20n nfin=24 $ three-high stack drives the skewed selb inverter
Nsp3 open ckw open_s2 vdd pmos_lvt l=20n nfin=1 $ holder only
Nsp4 open fb_p open_s2 vdd pmos_lvt l=20n nfin=24 $ three-high stack drives the skewed selb inverter
Nsn1 open winb vss vss nmos_lvt l=20n nfin=1
Nsn2 open inj_off vss vss nmos_lvt l=20n nfin=1
Nsn3 open ckw open_s3 vss nmos_lvt l=20n nfin=16 $ stacked pair closes the window within 5 ps of the ckw rise
Nsn4 open_s3 fb_p vss vss nmos_lvt l=20n nfin=16 $ stacked pair closes the window within 5 ps of the ckw rise

* drive selb
* The pull-up is three times the pull-down because the close has the least margin.
Nsbp selb open vdd vdd pmos_lvt l=20n nfin=48 $ raises NAND_A, NAND_B2 and the sel inverter in gc_dco
Nsbn selb open vss vss nmos_lvt l=20n nfin=32 $ lowers the same gates before the fb rise

* launch fb_div on the fb rise
* The flop holds fb_div_n, which is high for N - 1 cycles, because this flop type glitches
* only on an output that stays low.
Nfl fb_div_latch apw vdd vdd pmos_lvt l=20n nfin=1
Nfk fb_div_latch apw fb_div_latch_s vss nmos_lvt l=20n nfin=1
Nfc fb_div_latch_s fb_nn vss vss nmos_lvt l=20n nfin=1
Nfpn fb_div_pre fb_nn vss vss nmos_lvt l=20n nfin=1
Nfpc fb_div_pre_s fb_nn vdd vdd pmos_lvt l=20n nfin=1
Nfpx fb_div_pre fb_div_latch fb_div_pre_s vdd pmos_lvt l=20n nfin=1
Nfon fb_div_n fb_div_pre vss vss nmos_lvt l=20n nfin=1
Nfoc fb_div_n_s fb_nn vdd vdd pmos_lvt l=20n nfin=1
Nfop fb_div_n fb_div_pre fb_div_n_s vdd pmos_lvt l=20n nfin=1

* hold fb_div high for floor(N/2) ring periods
* fb_div is a NAND of fb_div_n and hold_n, so it rises through one pull-up as before. hold_n
* clears it in the low half of ck at count floor(N/2) + 1, because the count restarts at 2 on
* the Nth edge, and the fall then lands about a quarter period before floor(N/2) periods. That
* count is 8, 9 or 10, so bit 3 is always in it, bit 0 comes with n4 and not n1, and bit 1 with
* n4 and n1. ck high blocks the clear while the ripple counter settles, and a passing count only
* loses bits, so no count matches early. At N = 14 and 15 the terminal count also matches, and
* it ends when apw forces the count, before the set.
Nfbo fb_div fb_div_n vdd vdd pmos_lvt l=20n nfin=3 $ keeps the fb_div rise as early as the former inverter
Nfbh fb_div hold_n vdd vdd pmos_lvt l=20n nfin=1 $ holds fb_div low between pulses
Nfbm fb_div hold_n fb_div_s vss nmos_lvt l=20n nfin=1 $ small, so fb_div_n and fb_div carry less load
Nfbk fb_div_s fb_div_n vss vss nmos_lvt l=20n nfin=1 $ small, so fb_div_n and fb_div carry less load
Nn1p n1_n n1 vdd vdd pmos_lvt l=20n nfin=1
Nn1n n1_n n1 vss vss nmos_lvt l=20n nfin=1
Nhf hold_n fb_div hold_s vss nmos_lvt l=20n nfin=1
Nhc hold_s ck vss vss nmos_lvt l=20n nfin=1
Nh3 hold_s cnt3 vss vss nmos_lvt l=20n nfin=1
Nh4 hold_s n4 hold_s4 vss nmos_lvt l=20n nfin=1
Nh0 hold_s4 cnt0 hold_s0 vss nmos_lvt l=20n nfin=1
Nh0k hold_s0 n1_n vss vss nmos_lvt l=20n nfin=1
Nh1 hold_s4 cnt1 hold_s1 vss nmos_lvt l=20n nfin=1
Nh1k hold_s1 n1 vss vss nmos_lvt l=20n nfin=1
Nhfp hold_n fb_div vdd vdd pmos_lvt l=20n nfin=1
Nhcp hold_uc ck vdd vdd pmos_lvt l=20n nfin=3 $ four-high stack clears within a quarter period at ss
Nh3p hold_u3 cnt3 hold_uc vdd pmos_lvt l=20n nfin=3 $ four-high stack clears within a quarter period at ss
Nh4p hold_n n4 hold_u3 vdd pmos_lvt l=20n nfin=3 $ four-high stack clears within a quarter period at ss
Nh0p hold_u0 cnt0 hold_u3 vdd pmos_lvt l=20n nfin=3 $ four-high stack clears within a quarter period at ss
Nh0q hold_u0 n1_n hold_u3 vdd pmos_lvt l=20n nfin=3 $ four-high stack clears within a quarter period at ss
Nh1p hold_n cnt1 hold_u0 vdd pmos_lvt l=20n nfin=3 $ four-high stack clears within a quarter period at ss
Nh1q hold_n n1 hold_u0 vdd pmos_lvt l=20n nfin=3 $ four-high stack clears within a quarter period at ss

* copy fb_div for the logic
* fb_count is taken from hold_n, which falls just after fb_div rises and rises as fb_div is
* cleared, so the logic's wire and input load neither fb_div nor its rise.
Ncop fb_count hold_n vdd vdd pmos_lvt l=20n nfin=1 $ 15 ps edges into the logic's input buffer
Ncon fb_count hold_n vss vss nmos_lvt l=20n nfin=1 $ 15 ps edges into the logic's input buffer

* add wire loads
Cw_ckw_a ckw_a vss {cwire*cspread}
Cw_ckw_b ckw_b vss {cwire*cspread}
Cw_ckw_n ckw_n vss {cwire*cspread}
Cw_ckw ckw vss {cwire*cspread}
Cw_fb_n fb_n vss {cwire*cspread}
Cw_latch0 latch0 vss {cwire*cspread}
Cw_latch0_s latch0_s vss {cwire*cspread}
Cw_pre0 pre0 vss {cwire*cspread}
Cw_pre0_s pre0_s vss {cwire*cspread}
Cw_cnt0 cnt0 vss {cwire*cspread}
Cw_cnt0_s cnt0_s vss {cwire*cspread}
Cw_latch1 latch1 vss {cwire*cspread}
Cw_latch1_s latch1_s vss {cwire*cspread}
Cw_pre1 pre1 vss {cwire*cspread}
Cw_pre1_s pre1_s vss {cwire*cspread}
Cw_cnt1 cnt1 vss {cwire*cspread}
Cw_cnt1_s cnt1_s vss {cwire*cspread}
Cw_latch2 latch2 vss {cwire*cspread}
Cw_latch2_s latch2_s vss {cwire*cspread}
Cw_pre2 pre2 vss {cwire*cspread}
Cw_pre2_s pre2_s vss {cwire*cspread}
Cw_cnt2 cnt2 vss {cwire*cspread}
Cw_cnt2_s cnt2_s vss {cwire*cspread}
Cw_latch3 latch3 vss {cwire*cspread}
Cw_latch3_s latch3_s vss {cwire*cspread}
Cw_pre3 pre3 vss {cwire*cspread}
Cw_pre3_s pre3_s vss {cwire*cspread}
Cw_cnt3 cnt3 vss {cwire*cspread}
Cw_cnt3_s cnt3_s vss {cwire*cspread}
Cw_latch4 latch4 vss {cwire*cspread}
Cw_latch4_s latch4_s vss {cwire*cspread}
Cw_pre4 pre4 vss {cwire*cspread}
Cw_pre4_s pre4_s vss {cwire*cspread}
Cw_cnt4 cnt4 vss {cwire*cspread}
Cw_cnt4_s cnt4_s vss {cwire*cspread}
Cw_term0 term0 vss {cwire*cspread}
Cw_term1 term1 vss {cwire*cspread}
Cw_term2 term2 vss {cwire*cspread}
Cw_term4 term4 vss {cwire*cspread}
Cw_win_up1 win_up1 vss {cwire*cspread}
Cw_win_up2 win_up2 vss {cwire*cspread}
Cw_win_up23 win_up23 vss {cwire*cspread}
Cw_win_up3 win_up3 vss {cwire*cspread}
Cw_win_up4 win_up4 vss {cwire*cspread}
Cw_win_latch win_latch vss {cwire*cspread}
Cw_win_pre win_pre vss {cwire*cspread}
Cw_win_pre_s win_pre_s vss {cwire*cspread}
Cw_apw apw vss {cwire*cspread}
Cw_apw_s apw_s vss {cwire*cspread}
Cw_winb winb vss {cwire*cspread}
Cw_inj_latch inj_latch vss {cwire*cspread}
Cw_inj_latch_s inj_latch_s vss {cwire*cspread}
Cw_inj_pre inj_pre vss {cwire*cspread}
Cw_inj_pre_s inj_pre_s vss {cwire*cspread}
Cw_inj_off inj_off vss {cwire*cspread}
Cw_inj_off_s inj_off_s vss {cwire*cspread}
Cw_open open vss {cwire*cspread}
Cw_open_s1 open_s1 vss {cwire*cspread}
Cw_open_s2 open_s2 vss {cwire*cspread}
Cw_open_s3 open_s3 vss {cwire*cspread}
Cw_fb_p fb_p vss {cwire*cspread}
Cw_fb_nn fb_nn vss {cwire*cspread}
Cw_selb selb vss {cwire*cspread}
Cw_fb_div_latch fb_div_latch vss {cwire*cspread}
Cw_fb_div_latch_s fb_div_latch_s vss {cwire*cspread}
Cw_fb_div_pre fb_div_pre vss {cwire*cspread}
Cw_fb_div_pre_s fb_div_pre_s vss {cwire*cspread}
Cw_fb_div_n fb_div_n vss {cwire*cspread}
Cw_fb_div_n_s fb_div_n_s vss {cwire*cspread}
Cw_fb_div fb_div vss {cwire*cspread}
Cw_fb_div_s fb_div_s vss {cwire*cspread}
Cw_n1_n n1_n vss {cwire*cspread}
Cw_hold_n hold_n vss {cwire*cspread}
Cw_hold_s hold_s vss {cwire*cspread}
Cw_hold_s4 hold_s4 vss {cwire*cspread}
Cw_hold_s0 hold_s0 vss {cwire*cspread}
Cw_hold_s1 hold_s1 vss {cwire*cspread}
Cw_hold_uc hold_uc vss {cwire*cspread}
Cw_hold_u3 hold_u3 vss {cwire*cspread}
Cw_hold_u0 hold_u0 vss {cwire*cspread}
Cw_fb_count fb_count vss {cwire*cspread}

.ends gc_div
