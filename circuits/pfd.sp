* Gated phase detector

* Static edge flop with asynchronous reset. q rises when clock_n falls while
* armed. clock_n high clears q, so a pulse can never run past the low half of
* its own input. arm follows enable while clock_n is high and holds while
* clock_n is low, so enable is taken at the edge.
.subckt pfd_flop clock_n enable reset q qb vdd vss

* set and clear q
Npr vdd reset set_1 vdd pmos_rvt l=20n nfin=3 $ set stack, 3 in series
Npa set_1 armb set_2 vdd pmos_rvt l=20n nfin=3 $ set stack
Nph set_1 qb set_2 vdd pmos_rvt l=20n nfin=3 $ holds q high
Npc set_2 clock_n q vdd pmos_rvt l=20n nfin=3 $ switching device at the output, rest precharged
Nnr q reset vss vss nmos_rvt l=20n nfin=2 $ reset within one gate delay
Nnc q clock_n vss vss nmos_rvt l=20n nfin=1 $ level clear, not timing critical
Nna q armb hold vss nmos_rvt l=20n nfin=1 $ holds q low
Nnh hold qb vss vss nmos_rvt l=20n nfin=1 $ holds q low

* invert q
Npq qb q vdd vdd pmos_rvt l=20n nfin=2 $ drives hold devices and the up/dn driver
Nnq qb q vss vss nmos_rvt l=20n nfin=2 $ same

* arm on the input low half
Npb vdd qb armb vdd pmos_rvt l=20n nfin=1 $ disarm after set, minimum size
Npe vdd enable armb vdd pmos_rvt l=20n nfin=1 $ disarm without enable
Npk vdd clock_n arm_1 vdd pmos_rvt l=20n nfin=1 $ hold while clock_n low
Npm arm_1 arm armb vdd pmos_rvt l=20n nfin=1 $ same
Nnb armb qb arm_2 vss nmos_rvt l=20n nfin=1 $ minimum size
Nnk arm_2 clock_n arm_3 vss nmos_rvt l=20n nfin=1 $ arm while clock_n high
Nnm arm_2 arm arm_3 vss nmos_rvt l=20n nfin=1 $ hold armed
Nne arm_3 enable vss vss nmos_rvt l=20n nfin=1 $ data input
Npn arm armb vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nnn arm armb vss vss nmos_rvt l=20n nfin=1 $ minimum size

Cw_set_1 set_1 vss {cwire*wscale*cscale}
Cw_set_2 set_2 vss {cwire*wscale*cscale}
Cw_hold hold vss {cwire*wscale*cscale}
Cw_armb armb vss {cwire*wscale*cscale}
Cw_arm arm vss {cwire*wscale*cscale}
Cw_arm_1 arm_1 vss {cwire*wscale*cscale}
Cw_arm_2 arm_2 vss {cwire*wscale*cscale}
Cw_arm_3 arm_3 vss {cwire*wscale*cscale}
.ends

* Complementary switch driver, a cross-coupled NAND pair. Each output falls only after the other
* has risen, so one switch of the pump's steering pair is always on and its source never floats.
* up and dn use the same driver, so the two pairs switch alike at every corner.
.subckt pfd_driver q qb out out_b vdd vss
Npo1 out qb vdd vdd pmos_rvt l=20n nfin=3 $ out rises one gate after qb falls, 32-fin switch gate plus wire
Npo2 out out_b vdd vdd pmos_rvt l=20n nfin=3 $ same as Npo1
Nno1 out qb out_1 vss nmos_rvt l=20n nfin=3 $ stacked, so out falls after out_b has risen
Nno2 out_1 out_b vss vss nmos_rvt l=20n nfin=3 $ same
Npb1 out_b q vdd vdd pmos_rvt l=20n nfin=3 $ mirror of the out half
Npb2 out_b out vdd vdd pmos_rvt l=20n nfin=3 $ same
Nnb1 out_b q out_b_1 vss nmos_rvt l=20n nfin=3 $ same
Nnb2 out_b_1 out vss vss nmos_rvt l=20n nfin=3 $ same

Cw_out_1 out_1 vss {cwire*wscale*cscale}
Cw_out_b_1 out_b_1 vss {cwire*wscale*cscale}
.ends

* Window flag. flag takes the level of pulse when the window closes and
* holds it until the window opens again.
.subckt pfd_flag pulse window window_b flag vdd vss

* buffer the flop output
Npd pulse_n pulse vdd vdd pmos_rvt l=20n nfin=1 $ keeps the pass gate charge off the flop
Nnd pulse_n pulse vss vss nmos_rvt l=20n nfin=1 $ same

* sample and hold
Npg pulse_n window_b store vdd pmos_rvt l=20n nfin=3 $ overrides the keeper
Nng pulse_n window store vss nmos_rvt l=20n nfin=3 $ same
Npf flag store vdd vdd pmos_rvt l=20n nfin=1 $ light logic load
Nnf flag store vss vss nmos_rvt l=20n nfin=1 $ same
Npw store flag keep_p vdd pmos_rvt l=20n nfin=1 $ keeper, two in series to stay weak
Npx keep_p flag vdd vdd pmos_rvt l=20n nfin=1 $ same
Nnw store flag keep_n vss nmos_rvt l=20n nfin=1 $ same
Nnx keep_n flag vss vss nmos_rvt l=20n nfin=1 $ same

Cw_pulse_n pulse_n vss {cwire*wscale*cscale}
Cw_store store vss {cwire*wscale*cscale}
Cw_keep_p keep_p vss {cwire*wscale*cscale}
Cw_keep_n keep_n vss {cwire*wscale*cscale}
.ends

* Detector. up is set by ref_pd rising and dn by u7 rising with en high.
* upb and dnb are inverted from up and dn. up is cleared while ref_pd is
* low and dn while u7 is low.
* The flags change between the first and the second edge of each comparison,
* close to the rising edge of ref_pd. Sample them on the falling edge of
* ref_clk to avoid that race.
.subckt pfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd vss

* invert the inputs
Npri ref_n ref_pd vdd vdd pmos_rvt l=20n nfin=2 $ standard load on every internal tap
Nnri ref_n ref_pd vss vss nmos_rvt l=20n nfin=2 $ standard load on every internal tap
Npui u7_n u7 vdd vdd pmos_rvt l=20n nfin=2 $ standard load on every internal tap
Nnui u7_n u7 vss vss nmos_rvt l=20n nfin=2 $ standard load on every internal tap

* set up and dn
Xup ref_n vdd reset up_q up_qb vdd vss pfd_flop
Xdn u7_n en reset dn_q dn_qb vdd vss pfd_flop

* reset both after a delay
Npb1 both_n up_q vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Npb2 both_n dn_q vdd vdd pmos_rvt l=20n nfin=1 $ minimum size
Nnb1 both_n up_q both_1 vss nmos_rvt l=20n nfin=2 $ stacked pair
Nnb2 both_1 dn_q vss vss nmos_rvt l=20n nfin=2 $ stacked pair
Npd1 delay_1 both_n vdd vdd pmos_rvt l=20n nfin=1 $ reset delay
Nnd1 delay_1 both_n vss vss nmos_rvt l=20n nfin=1 $ reset delay
Npd2 delay_2 delay_1 vdd vdd pmos_rvt l=20n nfin=1 $ reset delay
Nnd2 delay_2 delay_1 vss vss nmos_rvt l=20n nfin=1 $ reset delay
Npr1 reset delay_2 vdd vdd pmos_rvt l=20n nfin=3 $ drives both flops
Npr2 reset pd_en vdd vdd pmos_rvt l=20n nfin=1 $ pd_en low holds reset
Nnr1 reset delay_2 reset_1 vss nmos_rvt l=20n nfin=2 $ stacked pair
Nnr2 reset_1 pd_en vss vss nmos_rvt l=20n nfin=2 $ stacked pair

* drive the pump switches
Xupdrv up_q up_qb up upb vdd vss pfd_driver
Xdndrv dn_q dn_qb dn dnb vdd vss pfd_driver

* open the window while one flop is set
Npw1 vdd up_q window_1 vdd pmos_rvt l=20n nfin=2 $ stacked pair
Npw2 window_1 dn_q window_b vdd pmos_rvt l=20n nfin=2 $ stacked pair
Npw3 vdd both_n window_b vdd pmos_rvt l=20n nfin=1 $ minimum size
Nnw1 window_b up_q window_2 vss nmos_rvt l=20n nfin=1 $ minimum size
Nnw2 window_b dn_q window_2 vss nmos_rvt l=20n nfin=1 $ minimum size
Nnw3 window_2 both_n vss vss nmos_rvt l=20n nfin=2 $ closes the window when both are set
Npwn window window_b vdd vdd pmos_rvt l=20n nfin=2 $ pass gate pair load
Nnwn window window_b vss vss nmos_rvt l=20n nfin=2 $ same

* sample the flags
Xlate up_q window window_b lk_late vdd vss pfd_flag
Xearly dn_q window window_b lk_early vdd vss pfd_flag

Cw_ref_n ref_n vss {cwire*wscale*cscale}
Cw_u7_n u7_n vss {cwire*wscale*cscale}
Cw_up_q up_q vss {cwire*wscale*cscale}
Cw_up_qb up_qb vss {cwire*wscale*cscale}
Cw_dn_q dn_q vss {cwire*wscale*cscale}
Cw_dn_qb dn_qb vss {cwire*wscale*cscale}
Cw_both_n both_n vss {cwire*wscale*cscale}
Cw_both_1 both_1 vss {cwire*wscale*cscale}
Cw_delay_1 delay_1 vss {cwire*wscale*cscale}
Cw_delay_2 delay_2 vss {cwire*wscale*cscale}
Cw_reset reset vss {cwire*wscale*cscale}
Cw_reset_1 reset_1 vss {cwire*wscale*cscale}
Cw_window window vss {cwire*wscale*cscale}
Cw_window_1 window_1 vss {cwire*wscale*cscale}
Cw_window_2 window_2 vss {cwire*wscale*cscale}
Cw_window_b window_b vss {cwire*wscale*cscale}
Cw_up up vss {cwire*wscale*cscale}
Cw_upb upb vss {cwire*wscale*cscale}
Cw_dn dn vss {cwire*wscale*cscale}
Cw_dnb dnb vss {cwire*wscale*cscale}
Cw_lk_early lk_early vss {cwire*wscale*cscale}
Cw_lk_late lk_late vss {cwire*wscale*cscale}
.ends
