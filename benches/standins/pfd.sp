* Phase detector stand-in

.subckt pfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd vss
abridge_in [ref_pd u7 en pd_en] [dref du7 den dpd_en] pfd_adc
.model pfd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)

* flops and reset
aup dpd_en dref NULL rst_up dup dupb pfd_dff
adn den du7 NULL rst dn_q dn_qb pfd_dff
.model pfd_dff d_dff(clk_delay=8e-12 set_delay=8e-12 reset_delay=8e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
aboth [dup dn_q] both pfd_and
.model pfd_and d_and(rise_delay=20e-12 fall_delay=5e-12)
adisable dpd_en pd_off pfd_inv
.model pfd_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
arst [both pd_off] rst pfd_or
arstup [rst ref_fall] rst_up pfd_or
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)

* clear pulse at the falling reference edge
arefdly dref dref_late pfd_delay
.model pfd_delay d_buffer(rise_delay=30e-12 fall_delay=30e-12)
arefn dref drefn pfd_inv
afall [drefn dref_late] ref_fall pfd_and2
.model pfd_and2 d_and(rise_delay=1e-12 fall_delay=1e-12)

abridge_out [dup dupb dn_q dn_qb] [up upb dn dnb] pfd_dac
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
Rflag1 lk_early vss 1meg
Rflag2 lk_late vss 1meg
.ends
