* Ring oscillator

* Starved rail with two tri-state paths
.subckt ring_rail a sela selab b selb selbb out vbp vbn latch_in vdd vss

* Share one starving pair
Npst sp vbp vdd vdd pmos_lvt l=20n nfin=24 $ large for current matching, sizing/tables/gmid_pmos_lvt.csv
Nnst sn vbn vss vss nmos_lvt l=20n nfin=24 $ large for current matching, sizing/tables/gmid_nmos_lvt.csv

* Path a
Npda pa a sp vdd pmos_slvt l=20n nfin=3 $ data, equal to path b
Npsa out selab pa vdd pmos_slvt l=20n nfin=3 $ select, equal to data
Nnsa out sela na vss nmos_slvt l=20n nfin=3 $ select, equal to data
Nnda na a sn vss nmos_slvt l=20n nfin=3 $ data, equal to path b

* Path b
Npdb pb b sp vdd pmos_slvt l=20n nfin=3 $ data, stage delay at 5.5 GHz
Npsb out selbb pb vdd pmos_slvt l=20n nfin=3 $ select, equal to data
Nnsb out selb nb vss nmos_slvt l=20n nfin=3 $ select, equal to data
Nndb nb b sn vss nmos_slvt l=20n nfin=3 $ data, stage delay at 5.5 GHz

* Latch half on the same starving pair
Npl out latch_in sp vdd pmos_slvt l=20n nfin=2 $ 8 fins a stage with its partner
Nnl out latch_in sn vss nmos_slvt l=20n nfin=2 $ 8 fins a stage with its partner

Cw_sp sp vss {cwire*wscale*cscale}
Cw_sn sn vss {cwire*wscale*cscale}
Cw_pa pa vss {cwire*wscale*cscale}
Cw_na na vss {cwire*wscale*cscale}
Cw_pb pb vss {cwire*wscale*cscale}
Cw_nb nb vss {cwire*wscale*cscale}
.ends ring_rail

* Binary capacitor band
.subckt ring_band node b0 b1 b2 b3 vdd vss
Cb0 node x0 {0.18f*cscale}
Nsw0 x0 b0 vss vss nmos_lvt l=20n nfin=1 $ switch, unit step of the band
Cb1 node x1 {0.36f*cscale}
Nsw1 x1 b1 vss vss nmos_lvt l=20n nfin=1 $ switch, 2 units
Cb2 node x2 {0.72f*cscale}
Nsw2 x2 b2 vss vss nmos_lvt l=20n nfin=2 $ switch, 4 units
Cb3 node x3 {1.44f*cscale}
Nsw3 x3 b3 vss vss nmos_lvt l=20n nfin=4 $ switch, 8 units

Cw_x0 x0 vss {cwire*wscale*cscale}
Cw_x1 x1 vss {cwire*wscale*cscale}
Cw_x2 x2 vss {cwire*wscale*cscale}
Cw_x3 x3 vss {cwire*wscale*cscale}
.ends ring_band

.subckt ring vc b0 b1 b2 b3 sel selb ref refb p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* Convert vc to starving biases
Nvin vbp vc vss vss nmos_slvt l=20n nfin=4 $ low threshold, conducts at the bottom of the vc window
Npdio vbp vbp vdd vdd pmos_lvt l=20n nfin=4 $ mirror ratio 24:4 to each rail
Npmir vbn vbp vdd vdd pmos_lvt l=20n nfin=4 $ copies the input current
Nndio vbn vbn vss vss nmos_lvt l=20n nfin=4 $ mirror ratio 24:4 to each rail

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
