* Ring taps

* One size for tap and internal buffer, so every tk sees the same load
.subckt taps_inverter in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=3 $ fast edge into the counter and output buffer, light beside the ring node
Nn out in vss vss nmos_slvt l=20n nfin=3 $ same
.ends taps_inverter

.subckt taps p0 p1 p2 p3 p4 p5 p6 p7 t0 t1 t2 t3 t4 t5 t6 t7 u0 u1 u2 u3 u4 u5 u6 u7 vdd vss

* Tap each node, tk inverted from pk
Xt0 p0 t0 vdd vss taps_inverter
Xt1 p1 t1 vdd vss taps_inverter
Xt2 p2 t2 vdd vss taps_inverter
Xt3 p3 t3 vdd vss taps_inverter
Xt4 p4 t4 vdd vss taps_inverter
Xt5 p5 t5 vdd vss taps_inverter
Xt6 p6 t6 vdd vss taps_inverter
Xt7 p7 t7 vdd vss taps_inverter

* Buffer each tap, uk in phase with pk
Xu0 t0 u0 vdd vss taps_inverter
Xu1 t1 u1 vdd vss taps_inverter
Xu2 t2 u2 vdd vss taps_inverter
Xu3 t3 u3 vdd vss taps_inverter
Xu4 t4 u4 vdd vss taps_inverter
Xu5 t5 u5 vdd vss taps_inverter
Xu6 t6 u6 vdd vss taps_inverter
Xu7 t7 u7 vdd vss taps_inverter

Cw_t0 t0 vss {cwire*wscale*cscale}
Cw_t1 t1 vss {cwire*wscale*cscale}
Cw_t2 t2 vss {cwire*wscale*cscale}
Cw_t3 t3 vss {cwire*wscale*cscale}
Cw_t4 t4 vss {cwire*wscale*cscale}
Cw_t5 t5 vss {cwire*wscale*cscale}
Cw_t6 t6 vss {cwire*wscale*cscale}
Cw_t7 t7 vss {cwire*wscale*cscale}
Cw_u0 u0 vss {cwire*wscale*cscale}
Cw_u1 u1 vss {cwire*wscale*cscale}
Cw_u2 u2 vss {cwire*wscale*cscale}
Cw_u3 u3 vss {cwire*wscale*cscale}
Cw_u4 u4 vss {cwire*wscale*cscale}
Cw_u5 u5 vss {cwire*wscale*cscale}
Cw_u6 u6 vss {cwire*wscale*cscale}
Cw_u7 u7 vss {cwire*wscale*cscale}
.ends taps
