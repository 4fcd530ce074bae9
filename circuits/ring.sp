* Ring oscillator

* Starved rail with two tri-state paths
.subckt ring_rail a sela selab b selb selbb out vbp vbn latch_in vdd vss

* Share one starving pair
Npst sp vbp vdd vdd pmos_lvt l=20n nfin=768 $ 0.54 mV threshold sigma, saturated down to a 0.2 V drop
Nnst sn vbn vss vss nmos_lvt l=20n nfin=544 $ 0.64 mV threshold sigma, falling edge as fast as the rising one

* Path a, opened on both sides of its data pair
* While sel is low the data gates still follow a (ref in stage 0). Select devices on both sides keep
* that edge off sp, sn and out, which are shared with the running path.
Npsa1 pa1 selab sp vdd pmos_slvt l=20n nfin=384 $ isolates the idle data device from sp
Npda pa a pa1 vdd pmos_slvt l=20n nfin=480 $ data, equal to path b
Npsa out selab pa vdd pmos_slvt l=20n nfin=384 $ select, equal to path b
Nnsa out sela na vss nmos_slvt l=20n nfin=384 $ select, equal to path b
Nnda na a na1 vss nmos_slvt l=20n nfin=480 $ data, equal to path b
Nnsa1 na1 sela sn vss nmos_slvt l=20n nfin=384 $ isolates the idle data device from sn

* Path b
Npdb pb b sp vdd pmos_slvt l=20n nfin=480 $ data, drop small beside the starving device at ff, 125 C
Npsb out selbb pb vdd pmos_slvt l=20n nfin=384 $ select, fully on, so smaller than data
Nnsb out selb nb vss nmos_slvt l=20n nfin=384 $ select, fully on, so smaller than data
Nndb nb b sn vss nmos_slvt l=20n nfin=480 $ data, drop small beside the starving device at ff, 125 C

* Latch half on the same starving pair
Npl out latch_in sp vdd pmos_slvt l=20n nfin=36 $ keeps the rails complementary, at 24 fins the ring stops at ss, 125 C, 0.45 V
Nnl out latch_in sn vss nmos_slvt l=20n nfin=36 $ 144 fins a stage, any more slows the fastest band at ss, -40 C

Cw_sp sp vss {cwire*wscale*cscale}
Cw_sn sn vss {cwire*wscale*cscale}
Cw_pa1 pa1 vss {cwire*wscale*cscale}
Cw_na1 na1 vss {cwire*wscale*cscale}
Cw_pa pa vss {cwire*wscale*cscale}
Cw_na na vss {cwire*wscale*cscale}
Cw_pb pb vss {cwire*wscale*cscale}
Cw_nb nb vss {cwire*wscale*cscale}
.ends ring_rail

* Binary capacitor band
.subckt ring_band node b0 b1 b2 b3 vdd vss
Cb0 node x0 {35f*cscale}
Nsw0 x0 b0 vss vss nmos_lvt l=20n nfin=20 $ switch, unit step of the band
Cb1 node x1 {70f*cscale}
Nsw1 x1 b1 vss vss nmos_lvt l=20n nfin=40 $ switch, 2 units
Cb2 node x2 {140f*cscale}
Nsw2 x2 b2 vss vss nmos_lvt l=20n nfin=80 $ switch, 4 units
Cb3 node x3 {280f*cscale}
Nsw3 x3 b3 vss vss nmos_lvt l=20n nfin=160 $ switch, 8 units

Cw_x0 x0 vss {cwire*wscale*cscale}
Cw_x1 x1 vss {cwire*wscale*cscale}
Cw_x2 x2 vss {cwire*wscale*cscale}
Cw_x3 x3 vss {cwire*wscale*cscale}
.ends ring_band

.subckt ring vc b0 b1 b2 b3 sel selb ref refb p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* Convert vc to current
Nvin vbp vc sdeg vss nmos_slvt l=20n nfin=400 $ weak inversion, so the resistor sets the gain
Rdeg sdeg vss {355*rscale} $ 4.0 GHz one band above the fastest at ss, -40 C
Npdio vbp vbp vdd vdd pmos_lvt l=20n nfin=96 $ 8 to 1 into each rail's Npst

* Mirror to the NMOS starving bias
Npmir vbn vbp vdd vdd pmos_lvt l=20n nfin=96 $ copies the input current
Nndio vbn vbn vss vss nmos_lvt l=20n nfin=68 $ 8 to 1 into each rail's Nnst

* Injection multiplexer, stage 0
* p4 = not ref while sel is high, not p7 while low
Xr4 ref sel selb p7 selb sel p4 vbp vbn p0 vdd vss ring_rail
* p0 = not refb while sel is high, not p3 while low
Xr0 refb sel selb p3 selb sel p0 vbp vbn p4 vdd vss ring_rail

* Stages 1 to 3 with dummy multiplexers
* Hold path a off and path b on, so every node sees the load of stage 0.
Xr1 vss vss vdd p4 vdd vss p1 vbp vbn p5 vdd vss ring_rail
Xr5 vss vss vdd p0 vdd vss p5 vbp vbn p1 vdd vss ring_rail
Xr2 vss vss vdd p5 vdd vss p2 vbp vbn p6 vdd vss ring_rail
Xr6 vss vss vdd p1 vdd vss p6 vbp vbn p2 vdd vss ring_rail
Xr3 vss vss vdd p6 vdd vss p3 vbp vbn p7 vdd vss ring_rail
Xr7 vss vss vdd p2 vdd vss p7 vbp vbn p3 vdd vss ring_rail

* Bands, code 0 fastest
Xb0 p0 b0 b1 b2 b3 vdd vss ring_band
Xb1 p1 b0 b1 b2 b3 vdd vss ring_band
Xb2 p2 b0 b1 b2 b3 vdd vss ring_band
Xb3 p3 b0 b1 b2 b3 vdd vss ring_band
Xb4 p4 b0 b1 b2 b3 vdd vss ring_band
Xb5 p5 b0 b1 b2 b3 vdd vss ring_band
Xb6 p6 b0 b1 b2 b3 vdd vss ring_band
Xb7 p7 b0 b1 b2 b3 vdd vss ring_band

Cw_sdeg sdeg vss {cwire*wscale*cscale}
Cw_vbp vbp vss {cwire*wscale*cscale}
Cw_vbn vbn vss {cwire*wscale*cscale}
Cw_p0 p0 vss {cwire*wscale*cscale}
Cw_p1 p1 vss {cwire*wscale*cscale}
Cw_p2 p2 vss {cwire*wscale*cscale}
Cw_p3 p3 vss {cwire*wscale*cscale}
Cw_p4 p4 vss {cwire*wscale*cscale}
Cw_p5 p5 vss {cwire*wscale*cscale}
Cw_p6 p6 vss {cwire*wscale*cscale}
Cw_p7 p7 vss {cwire*wscale*cscale}
.ends ring
