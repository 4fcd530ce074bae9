* MDLL top level

.subckt mdll ref_in bias_en preset_en ps0 ps1 pd_en inj_en force_up mode
+ b0 b1 b2 b3 tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr
+ ck0 ck45 ck90 ck135 ck180 ck225 ck270 ck315
+ ref_clk wrap g0 g1 g2 g3 lk_early lk_late vc vdd vss

* reference path
xrefbuf ref_in ref refb ref_pd ref_clk vdd vss refbuf

* oscillator
xring vc b0 b1 b2 b3 sel selb ref refb p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring
xtaps p0 p1 p2 p3 p4 p5 p6 p7 t0 t1 t2 t3 t4 t5 t6 t7 u0 u1 u2 u3 u4 u5 u6 u7 vdd vss taps
xoutbuf t0 t1 t2 t3 t4 t5 t6 t7 ck0 ck45 ck90 ck135 ck180 ck225 ck270 ck315 vdd vss outbuf

* dummy loads on the unused internal taps
xload1 u1 vdd vss mdll_tapload
xload2 u2 vdd vss mdll_tapload
xload4 u4 vdd vss mdll_tapload
xload5 u5 vdd vss mdll_tapload
xload6 u6 vdd vss mdll_tapload

* edge counter and detector
xcounter u0 u3 mode inj_en sel selb en wrap g0 g1 g2 g3 vdd vss counter
xpfd ref_pd u7 en pd_en up upb dn dnb lk_early lk_late vdd vss pfd

* pump, filter and bias
xcp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vc vdd vss cp
xfilter vc preset_en ps0 ps1 vlo vmid vhi vdd vss filter
xbias bias_en ibias vlo vmid vhi vdd vss bias
.ends

* Dummy tap load, the same inverter that the counter and detector put on their tap inputs
.subckt mdll_tapload in vdd vss
Nmn out in vss vss nmos_rvt l=20n nfin=2 $ standard tap load
Nmp out in vdd vdd pmos_rvt l=20n nfin=2 $ standard tap load
Cw_out out vss {cwire*wscale*cscale}
.ends
