* Ring oscillator

* Starved rail with two tri-state paths
.subckt ring_rail a sela selab b selb selbb out vbp vbn latch_in vdd vss

* Share one starving pair
Npst sp vbp vdd vdd pmos_lvt l=20n nfin=768 $ 0.54 mV threshold sigma for the stage's 0.5 ps
Nnst sn vbn vss vss nmos_lvt l=20n nfin=544 $ 0.64 mV threshold sigma, falling edge as fast as the rising one

* Path a
Npsa1 pa1 selab sp vdd pmos_slvt l=20n nfin=256 $ keeps an idle data device off sp
Npda pa a pa1 vdd pmos_slvt l=20n nfin=320 $ stack of three keeps the starving device saturated at vhi and 125 C, where 160 fins did not
Npsa out selab pa vdd pmos_slvt l=20n nfin=256 $ fully on, so smaller than data
Nnsa out sela na vss nmos_slvt l=20n nfin=256 $ fully on, so smaller than data
Nnda na a na1 vss nmos_slvt l=20n nfin=320 $ stack of three keeps the starving device saturated at vhi and 125 C, where 160 fins did not
Nnsa1 na1 sela sn vss nmos_slvt l=20n nfin=256 $ keeps an idle data device off sn

* Clamp path a while idle
* The data gate still takes full reference edges in stage 0, and without a clamp its charge drives the
* inner nodes past the rails and turns the off select devices on.
Npca1 pa1 sela vdd vdd pmos_lvt l=20n nfin=32 $ about 300 ohm, under 60 mV of kick from a 15 ps edge
Npca pa sela vdd vdd pmos_lvt l=20n nfin=32 $ same
Nnca na selab vss vss nmos_lvt l=20n nfin=32 $ same
Nnca1 na1 selab vss vss nmos_lvt l=20n nfin=32 $ same

* Path b
Npsb1 pb1 selbb sp vdd pmos_slvt l=20n nfin=256 $ equal to path a
Npdb pb b pb1 vdd pmos_slvt l=20n nfin=320 $ equal to path a
Npsb out selbb pb vdd pmos_slvt l=20n nfin=256 $ equal to path a
Nnsb out selb nb vss nmos_slvt l=20n nfin=256 $ equal to path a
Nndb nb b nb1 vss nmos_slvt l=20n nfin=320 $ equal to path a
Nnsb1 nb1 selb sn vss nmos_slvt l=20n nfin=256 $ equal to path a

* Clamp path b while idle
Npcb1 pb1 selb vdd vdd pmos_lvt l=20n nfin=32 $ equal to path a
Npcb pb selb vdd vdd pmos_lvt l=20n nfin=32 $ equal to path a
Nncb nb selbb vss vss nmos_lvt l=20n nfin=32 $ equal to path a
Nncb1 nb1 selbb vss vss nmos_lvt l=20n nfin=32 $ equal to path a

* Latch half on the same starving pair
Npl out latch_in sp vdd pmos_slvt l=20n nfin=32 $ settles the stages before an injection at ss, where 24 fins left a memory of -0.12
Nnl out latch_in sn vss nmos_slvt l=20n nfin=32 $ same

Cw_sp sp vss {cwire*wscale*cscale}
Cw_sn sn vss {cwire*wscale*cscale}
Cw_pa1 pa1 vss {cwire*wscale*cscale}
Cw_na1 na1 vss {cwire*wscale*cscale}
Cw_pa pa vss {cwire*wscale*cscale}
Cw_na na vss {cwire*wscale*cscale}
Cw_pb1 pb1 vss {cwire*wscale*cscale}
Cw_nb1 nb1 vss {cwire*wscale*cscale}
Cw_pb pb vss {cwire*wscale*cscale}
Cw_nb nb vss {cwire*wscale*cscale}
.ends ring_rail

* Binary capacitor band
* The 15 fF unit keeps 3.0 GHz off band 15 at ff, where the unit is a smaller share of the node's
* load than at ss.
.subckt ring_band node b0 b1 b2 b3 vdd vss
Cb0 node x0 {15f*cscale}
Nsw0 x0 b0 vss vss nmos_lvt l=20n nfin=9 $ switch, unit step of the band, scaled with the node's device load
Cb1 node x1 {30f*cscale}
Nsw1 x1 b1 vss vss nmos_lvt l=20n nfin=18 $ switch, 2 units
Cb2 node x2 {60f*cscale}
Nsw2 x2 b2 vss vss nmos_lvt l=20n nfin=36 $ switch, 4 units
Cb3 node x3 {120f*cscale}
Nsw3 x3 b3 vss vss nmos_lvt l=20n nfin=72 $ switch, 8 units

Cw_x0 x0 vss {cwire*wscale*cscale}
Cw_x1 x1 vss {cwire*wscale*cscale}
Cw_x2 x2 vss {cwire*wscale*cscale}
Cw_x3 x3 vss {cwire*wscale*cscale}
.ends ring_band

.subckt ring vc b0 b1 b2 b3 sel selb ref refb p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* Convert vc to current
* The follower lifts vc by its own gate voltage, which falls with temperature about as fast as that of
* Nvin. The offset left between them holds the current at vmid within 10 % from -40 to 125 C.
Npfol vg vc vss vdd pmos_slvt l=20n nfin=64 $ about 2 uA per fin, where its gate voltage tracks Nvin's over temperature
Rfol vdd vg {860*rscale} $ sets the follower's density and leaves it room at vhi and 0.665 V
Nvin vbp vg sdeg vss nmos_sram l=20n nfin=560 $ highest threshold, so its offset over the follower stays near 0.19 V
Rdeg sdeg vss {218*rscale} $ 4.0 GHz two to six bands in at every corner
Npdio vbp vbp vdd vdd pmos_lvt l=20n nfin=288 $ 8 to 3 into each rail's Npst

* Mirror to the NMOS starving bias
Npmir vbn vbp vdd vdd pmos_lvt l=20n nfin=288 $ copies the input current
Nndio vbn vbn vss vss nmos_lvt l=20n nfin=204 $ 8 to 3 into each rail's Nnst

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
Cw_vg vg vss {cwire*wscale*cscale}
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
