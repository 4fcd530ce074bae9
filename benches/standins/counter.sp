* Edge counter stand-in, N = 16 only

.subckt counter u0 u3 mode inj_en sel selb en wrap g0 g1 g2 g3 vdd vss
abridge_in [u0 u3 inj_en] [du0 du3 dinj] cnt_adc
.model cnt_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)

* binary count, Gray out
ahigh one cnt_one
.model cnt_one d_pullup
at0 one du0 NULL NULL b0 NULL cnt_tff
at1 b0 du0 NULL NULL b1 NULL cnt_tff
aand01 [b0 b1] b01 cnt_and
at2 b01 du0 NULL NULL b2 NULL cnt_tff
aand012 [b0 b1 b2] b012 cnt_and
at3 b012 du0 NULL NULL b3 NULL cnt_tff
.model cnt_tff d_tff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model cnt_and d_and(rise_delay=1e-12 fall_delay=1e-12)
ax0 [b1 b0] dg0 cnt_xor
ax1 [b2 b1] dg1 cnt_xor
ax2 [b3 b2] dg2 cnt_xor
.model cnt_xor d_xor(rise_delay=5e-12 fall_delay=5e-12)

* last state, select and enable
alast [b0 b1 b2 b3] den cnt_and4
.model cnt_and4 d_and(rise_delay=10e-12 fall_delay=10e-12)
aq3 den du3 NULL NULL q3 NULL cnt_dff
.model cnt_dff d_dff(clk_delay=15e-12 set_delay=15e-12 reset_delay=15e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
asel [den q3 dinj] dsel cnt_and3
.model cnt_and3 d_and(rise_delay=5e-12 fall_delay=5e-12)
aselb dsel dselb cnt_inv
.model cnt_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)

abridge_out [dsel dselb den den dg0 dg1 dg2 b3] [sel selb en wrap g0 g1 g2 g3] cnt_dac
.model cnt_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)
Rmode mode vss 1meg
.ends
