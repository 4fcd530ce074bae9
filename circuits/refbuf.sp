* Reference buffer

* ref, ref_pd and ref_clk are in phase with ref_in, refb is inverted.
.subckt refbuf ref_in ref refb ref_pd ref_clk vdd vss

* Buffer the input
Npin in_n ref_in vdd vdd pmos_rvt l=20n nfin=3 $ light load on the 200 ohm source
Nnin in_n ref_in vss vss nmos_rvt l=20n nfin=3 $ same
Npmd mid in_n vdd vdd pmos_rvt l=20n nfin=15 $ drives both branches, mid in phase with ref_in
Nnmd mid in_n vss vss nmos_rvt l=20n nfin=15 $ same

* Drive ref
* Each of ref and refb carries the data gates of one multiplexer path, about 52 fF. The drivers are
* strong (ref rises in 15, 21 and 12 ps from 20 to 80 % at tt, ss and ff), because with a ref edge as
* slow as p7's the ring's own timing moved the injected edge through those gates, and the loop's error
* alternated in sign after a reference step.
Npgi ref_gate mid vdd vdd pmos_slvt l=20n nfin=15 $ fanout of about four into the driver
Nngi ref_gate mid vss vss nmos_slvt l=20n nfin=15 $ same
Nptr ref ref_gate vdd vdd pmos_slvt l=20n nfin=36 $ the rising edge that injects
Nntr ref ref_gate vss vss nmos_slvt l=20n nfin=27 $ falling edge lands while sel is low

* Drive refb
* The multiplexer's p0 rail is a stack of three PMOS against two on the loop path, so refb must fall
* before ref rises for both rails to land alike. With the injecting driver in slvt behind an rvt pass
* gate, refb falls 4.4, 5.9 and 3.6 ps ahead of ref at tt, ss and ff, and the p0 rail lands within
* 0.35 ps of the p4 rail. refb is furthest ahead at ss, where the p0 rail needs most. With rvt in both
* devices refb fell 0.8 ps ahead of ref at ff and 0.2 ps behind it at ss, and the p0 rail lay 0.9 to
* 3.9 ps below the p4 rail.
Npgt mid vss refb_gate vdd pmos_rvt l=20n nfin=27 $ pass gate in place of an inverter, sets how far refb leads ref
Nngt mid vdd refb_gate vss nmos_rvt l=20n nfin=27 $ same
Npcb refb refb_gate vdd vdd pmos_rvt l=20n nfin=42 $ rising edge lands while sel is low
Nncb refb refb_gate vss vss nmos_slvt l=20n nfin=69 $ the falling edge that injects, slvt so that refb falls ahead of ref
Npbl refb_load refb vdd vdd pmos_slvt l=20n nfin=3 $ tap inverter load, as on ref
Nnbl refb_load refb vss vss nmos_slvt l=20n nfin=3 $ same

* Tie ref and refb with a weak cross-coupled pair
Npxa refb ref vdd vdd pmos_rvt l=20n nfin=15 $ weak beside the drivers
Nnxa refb ref vss vss nmos_rvt l=20n nfin=15 $ same
Npxb ref refb vdd vdd pmos_rvt l=20n nfin=15 $ same
Nnxb ref refb vss vss nmos_rvt l=20n nfin=15 $ same

* Copy the tap chain of p7 to u7
* The tap and internal buffer are those of taps.sp, and the dummy is the output buffer input of
* outbuf.sp with its flop's clock pin. The fast ref edge trips the tap sooner than p7's slow edge trips
* its own, so the dummy has 4 fins more than outbuf.sp. ref to ref_pd then equals p7 to u7 within
* 0.1 ps at tt, ss and ff.
* The multiplexer's path from ref is 0.7 ps (tt) and 1.0 ps (ff) slower than its path from p7, but
* 1.8 ps faster at ss. Every delay in this buffer grows at ss, so no size here follows that, and the
* offset at the ring stays near +2 ps at ss and -2 ps at ff.
Nptp tap ref vdd vdd pmos_slvt l=20n nfin=3 $ tap inverter of taps.sp
Nntp tap ref vss vss nmos_slvt l=20n nfin=3 $ same
Npdm dummy tap vdd vdd pmos_rvt l=20n nfin=7 $ output buffer input, 3 fins, and 4 for the fast ref edge
Nndm dummy tap vss vss nmos_rvt l=20n nfin=7 $ same
Cdm dummy vss {0.47f*cscale} $ kit flop clock pin with its wiring, as on ck315
Npbf ref_pd tap vdd vdd pmos_slvt l=20n nfin=3 $ internal buffer of taps.sp
Nnbf ref_pd tap vss vss nmos_slvt l=20n nfin=3 $ same

* Drive ref_clk
Npck ref_clk in_n vdd vdd pmos_rvt l=20n nfin=2 $ logic clock pin, about 1 fF
Nnck ref_clk in_n vss vss nmos_rvt l=20n nfin=2 $ same

Cw_in_n in_n vss {cwire*wscale*cscale}
Cw_mid mid vss {cwire*wscale*cscale}
Cw_ref_gate ref_gate vss {cwire*wscale*cscale}
Cw_refb_gate refb_gate vss {cwire*wscale*cscale}
Cw_ref ref vss {cwire*wscale*cscale}
Cw_refb refb vss {cwire*wscale*cscale}
Cw_refb_load refb_load vss {cwire*wscale*cscale}
Cw_tap tap vss {cwire*wscale*cscale}
Cw_dummy dummy vss {cwire*wscale*cscale}
Cw_ref_pd ref_pd vss {cwire*wscale*cscale}
Cw_ref_clk ref_clk vss {cwire*wscale*cscale}
.ends
