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

* Window flag. At each comparison flag takes the level that pulse had one
* threshold before both flops were set, so it rises when its own flop led by
* more than the threshold and falls on a smaller lead. sample is high while both
* flops are set, and the master closes as it falls. Without a comparison flag
* holds, and pd_en_b high clears it.
.subckt pfd_flag pulse sample late_b pd_en_b flag vdd vss

* delay the flop output by the threshold
Npd d1 pulse vdd vdd pmos_rvt l=20n nfin=1 $ keeps the delay line's charge off the flop
Nnd d1 pulse vss vss nmos_rvt l=20n nfin=1 $ same
Npa2 d2_p d1 vdd vdd pmos_rvt l=20n nfin=1 $ stacked stages set most of the delay
Npb2 d2 d1 d2_p vdd pmos_rvt l=20n nfin=1 $ same
Nna2 d2_n d1 vss vss nmos_rvt l=20n nfin=1 $ same
Nnb2 d2 d1 d2_n vss nmos_rvt l=20n nfin=1 $ same
Npa3 d3_p d2 vdd vdd pmos_rvt l=20n nfin=1 $ same
Npb3 d3 d2 d3_p vdd pmos_rvt l=20n nfin=1 $ same
Nna3 d3_n d2 vss vss nmos_rvt l=20n nfin=1 $ same
Nnb3 d3 d2 d3_n vss nmos_rvt l=20n nfin=1 $ same
Npa4 d4_p d3 vdd vdd pmos_rvt l=20n nfin=1 $ same
Npb4 d4 d3 d4_p vdd pmos_rvt l=20n nfin=1 $ same
Nna4 d4_n d3 vss vss nmos_rvt l=20n nfin=1 $ same
Nnb4 d4 d3 d4_n vss nmos_rvt l=20n nfin=1 $ same
Npa5 d5_p d4 vdd vdd pmos_rvt l=20n nfin=1 $ same
Npb5 d5 d4 d5_p vdd pmos_rvt l=20n nfin=1 $ same
Nna5 d5_n d4 vss vss nmos_rvt l=20n nfin=1 $ same
Nnb5 d5 d4 d5_n vss nmos_rvt l=20n nfin=1 $ same
Npe1 e1 d5 vdd vdd pmos_rvt l=20n nfin=1 $ lifts the threshold above 20 ps at ff
Nne1 e1 d5 vss vss nmos_rvt l=20n nfin=1 $ same
Npl1 e1_x e1 vdd vdd pmos_rvt l=20n nfin=1 $ dummy load, one gate's worth
Nnl1 e1_x e1 vss vss nmos_rvt l=20n nfin=1 $ same
Npe2 e2 e1 vdd vdd pmos_rvt l=20n nfin=1 $ same as Npe1
Nne2 e2 e1 vss vss nmos_rvt l=20n nfin=1 $ same
Npl2 e2_x e2 vdd vdd pmos_rvt l=20n nfin=1 $ dummy load, one gate's worth
Nnl2 e2_x e2 vss vss nmos_rvt l=20n nfin=1 $ same
Np6 d6 e2 vdd vdd pmos_rvt l=20n nfin=2 $ buffer to the last stage
Nn6 d6 e2 vss vss nmos_rvt l=20n nfin=2 $ same
Np7 d7 d6 vdd vdd pmos_rvt l=20n nfin=2 $ same
Nn7 d7 d6 vss vss nmos_rvt l=20n nfin=2 $ same
Np8 d8 d7 vdd vdd pmos_rvt l=20n nfin=4 $ sharp edge into the master, and little lift when the master opens on an old high
Nn8 d8 d7 vss vss nmos_rvt l=20n nfin=4 $ same

* master, open while both flops are set
Nnm d8 sample m vss nmos_rvt l=20n nfin=3 $ m follows d8 within a few ps of the sample's end
Npm d8 late_b m vdd pmos_rvt l=20n nfin=3 $ same, and shuts one gate after Nnm
Npi m_b m vdd vdd pmos_rvt l=20n nfin=1 $ light, so m stays quick
Nni m_b m vss vss nmos_rvt l=20n nfin=1 $ same
Npj m_p m_b vdd vdd pmos_rvt l=20n nfin=1 $ master feedback, on only once the master has shut
Npk m sample m_p vdd pmos_rvt l=20n nfin=1 $ same
Nnk m late_b m_n vss nmos_rvt l=20n nfin=1 $ same
Nnj m_n m_b vss vss nmos_rvt l=20n nfin=1 $ same
Nnc m pd_en_b vss vss nmos_rvt l=20n nfin=1 $ clear, overrides the feedback

* slave, open between comparisons
Nps s_p m vdd vdd pmos_rvt l=20n nfin=1 $ clocked inverter, so the slave's old level cannot kick back into the master
Npt hold sample s_p vdd pmos_rvt l=20n nfin=1 $ same
Nnt hold late_b s_n vss nmos_rvt l=20n nfin=1 $ same
Nns s_n m vss vss nmos_rvt l=20n nfin=1 $ same
Npx keep_p flag vdd vdd pmos_rvt l=20n nfin=1 $ slave feedback, on while the master is open
Npw hold late_b keep_p vdd pmos_rvt l=20n nfin=1 $ same
Nnw hold sample keep_n vss nmos_rvt l=20n nfin=1 $ same
Nnx keep_n flag vss vss nmos_rvt l=20n nfin=1 $ same
Npf flag hold vdd vdd pmos_rvt l=20n nfin=2 $ drives the logic's input and wiring
Nnf flag hold vss vss nmos_rvt l=20n nfin=2 $ same

Cw_d1 d1 vss {cwire*wscale*cscale}
Cw_d2 d2 vss {cwire*wscale*cscale}
Cw_d2_p d2_p vss {cwire*wscale*cscale}
Cw_d2_n d2_n vss {cwire*wscale*cscale}
Cw_d3 d3 vss {cwire*wscale*cscale}
Cw_d3_p d3_p vss {cwire*wscale*cscale}
Cw_d3_n d3_n vss {cwire*wscale*cscale}
Cw_d4 d4 vss {cwire*wscale*cscale}
Cw_d4_p d4_p vss {cwire*wscale*cscale}
Cw_d4_n d4_n vss {cwire*wscale*cscale}
Cw_d5 d5 vss {cwire*wscale*cscale}
Cw_d5_p d5_p vss {cwire*wscale*cscale}
Cw_d5_n d5_n vss {cwire*wscale*cscale}
Cw_e1 e1 vss {cwire*wscale*cscale}
Cw_e1_x e1_x vss {cwire*wscale*cscale}
Cw_e2 e2 vss {cwire*wscale*cscale}
Cw_e2_x e2_x vss {cwire*wscale*cscale}
Cw_d6 d6 vss {cwire*wscale*cscale}
Cw_d7 d7 vss {cwire*wscale*cscale}
Cw_d8 d8 vss {cwire*wscale*cscale}
Cw_m m vss {cwire*wscale*cscale}
Cw_m_b m_b vss {cwire*wscale*cscale}
Cw_m_p m_p vss {cwire*wscale*cscale}
Cw_m_n m_n vss {cwire*wscale*cscale}
Cw_s_p s_p vss {cwire*wscale*cscale}
Cw_s_n s_n vss {cwire*wscale*cscale}
Cw_hold hold vss {cwire*wscale*cscale}
Cw_keep_p keep_p vss {cwire*wscale*cscale}
Cw_keep_n keep_n vss {cwire*wscale*cscale}
.ends

* Detector. up is set by ref_pd rising and dn by u7 rising with en high.
* upb and dnb are inverted from up and dn. up is cleared while ref_pd is
* low and dn while u7 is low.
* The flags change 80 to 165 ps after the later edge of each comparison, close
* to the rising edge of ref_pd, so the logic takes them through a synchronizer.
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

* Load each flop output as the former window gate did, so that the flops, the pump's drive and the
* start from power-up stay as they were
Npw1 vdd up_q window_1 vdd pmos_rvt l=20n nfin=2 $ dummy, stacked pair
Npw2 window_1 dn_q window_b vdd pmos_rvt l=20n nfin=2 $ dummy, stacked pair
Npw3 vdd sample_b window_b vdd pmos_rvt l=20n nfin=1 $ dummy, minimum size
Nnw1 window_b up_q window_2 vss nmos_rvt l=20n nfin=1 $ dummy, minimum size
Nnw2 window_b dn_q window_2 vss nmos_rvt l=20n nfin=1 $ dummy, minimum size
Nnw3 window_2 sample_b vss vss nmos_rvt l=20n nfin=2 $ dummy
Npwn window window_b vdd vdd pmos_rvt l=20n nfin=2 $ dummy
Nnwn window window_b vss vss nmos_rvt l=20n nfin=2 $ dummy

* sample the flags while both flops are set
Npsa both both_n vdd vdd pmos_rvt l=20n nfin=1 $ the gate load that both_n has always carried, so the reset delay holds
Nnsa both both_n vss vss nmos_rvt l=20n nfin=2 $ same
Npsb sample_b both vdd vdd pmos_rvt l=20n nfin=2 $ buffer to the four switches and two feedbacks
Nnsb sample_b both vss vss nmos_rvt l=20n nfin=2 $ same
Npsc sample sample_b vdd vdd pmos_rvt l=20n nfin=3 $ sharp close of the masters
Nnsc sample sample_b vss vss nmos_rvt l=20n nfin=3 $ same
Npsd late_b sample vdd vdd pmos_rvt l=20n nfin=3 $ complement, one gate late, so every feedback turns on after its switch is off
Nnsd late_b sample vss vss nmos_rvt l=20n nfin=3 $ same
Npe pd_en_b pd_en vdd vdd pmos_rvt l=20n nfin=1 $ static
Nne pd_en_b pd_en vss vss nmos_rvt l=20n nfin=1 $ static
Xlate up_q sample late_b pd_en_b lk_late vdd vss pfd_flag
Xearly dn_q sample late_b pd_en_b lk_early vdd vss pfd_flag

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
Cw_up up vss {cwire*wscale*cscale}
Cw_upb upb vss {cwire*wscale*cscale}
Cw_dn dn vss {cwire*wscale*cscale}
Cw_dnb dnb vss {cwire*wscale*cscale}
Cw_both both vss {cwire*wscale*cscale}
Cw_window window vss {cwire*wscale*cscale}
Cw_window_1 window_1 vss {cwire*wscale*cscale}
Cw_window_2 window_2 vss {cwire*wscale*cscale}
Cw_window_b window_b vss {cwire*wscale*cscale}
Cw_sample_b sample_b vss {cwire*wscale*cscale}
Cw_sample sample vss {cwire*wscale*cscale}
Cw_late_b late_b vss {cwire*wscale*cscale}
Cw_pd_en_b pd_en_b vss {cwire*wscale*cscale}
Cw_lk_early lk_early vss {cwire*wscale*cscale}
Cw_lk_late lk_late vss {cwire*wscale*cscale}
.ends
