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
* sized for a ref rise about as slow as p7's own rise at 4.0 GHz (45, 70 and 34 ps from 20 to 80 % at
* tt, ss and ff, against 41, 50 and 38 ps). With 96-fin drivers ref_pd ran ahead of u7, and the offset
* at the ring was about 2 ps further from zero at tt and ff than with 24 fins. A slower edge also
* lowers the offset at ss against tt and ff, where the pump's own part is highest.
Npgi ref_gate mid vdd vdd pmos_slvt l=20n nfin=15 $ fanout of about four into the driver
Nngi ref_gate mid vss vss nmos_slvt l=20n nfin=15 $ same
Nptr ref ref_gate vdd vdd pmos_slvt l=20n nfin=36 $ the rising edge that injects
Nntr ref ref_gate vss vss nmos_slvt l=20n nfin=27 $ falling edge lands while sel is low

* Drive refb
* The multiplexer's p0 rail is a stack of three PMOS against two on the loop path, so refb must fall
* about 6 ps before ref rises for both rails to land alike. The ref branch is slvt and the refb branch
* rvt, which keeps that lead within 5.6 to 6.5 ps over the corners. With rvt in both it followed the
* CMOS delay, from 2.3 ps at ff to 6.3 ps at ss.
Npgt mid vss refb_gate vdd pmos_rvt l=20n nfin=27 $ pass gate in place of an inverter, sets the lead
Nngt mid vdd refb_gate vss nmos_rvt l=20n nfin=27 $ same
Npcb refb refb_gate vdd vdd pmos_rvt l=20n nfin=42 $ rising edge lands while sel is low
Nncb refb refb_gate vss vss nmos_rvt l=20n nfin=69 $ the falling edge that injects, sets the lead with the pass gate
Npbl refb_load refb vdd vdd pmos_slvt l=20n nfin=3 $ tap inverter load, as on ref
Nnbl refb_load refb vss vss nmos_slvt l=20n nfin=3 $ same

* Tie ref and refb with a weak cross-coupled pair
Npxa refb ref vdd vdd pmos_rvt l=20n nfin=15 $ weak beside the drivers
Nnxa refb ref vss vss nmos_rvt l=20n nfin=15 $ same
Npxb ref refb vdd vdd pmos_rvt l=20n nfin=15 $ same
Nnxb ref refb vss vss nmos_rvt l=20n nfin=15 $ same

* Copy the tap chain of p7 to u7
* The tap and internal buffer are those of taps.sp, and the dummy is the output buffer input of
* outbuf.sp with its flop's clock pin. The dummy has 2 fins more than outbuf.sp, because the
* multiplexer's path from ref is 0.5 to 2.9 ps slower than its path from p7. The extra load holds
* ref_pd back by 0.9 to 2.4 ps against u7.
Nptp tap ref vdd vdd pmos_slvt l=20n nfin=3 $ tap inverter of taps.sp
Nntp tap ref vss vss nmos_slvt l=20n nfin=3 $ same
Npdm dummy tap vdd vdd pmos_rvt l=20n nfin=5 $ output buffer input, 3 fins, and 2 for the multiplexer's ref path
Nndm dummy tap vss vss nmos_rvt l=20n nfin=5 $ same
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
