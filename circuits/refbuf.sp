* Reference buffer

* ref, ref_pd and ref_clk are in phase with ref_in, refb is inverted.
.subckt refbuf ref_in ref refb ref_pd ref_clk vdd vss

* buffer the input
Npin in_n ref_in vdd vdd pmos_rvt l=20n nfin=2 $ light load on the 200 ohm source
Nnin in_n ref_in vss vss nmos_rvt l=20n nfin=2 $ same
Npsp split in_n vdd vdd pmos_rvt l=20n nfin=3 $ drives the refb stage
Nnsp split in_n vss vss nmos_rvt l=20n nfin=3 $ same

* drive ref
Npgt in_n vss ref_gate vdd pmos_rvt l=20n nfin=2 $ matches the split stage delay
Nngt in_n vdd ref_gate vss nmos_rvt l=20n nfin=2 $ same
Nptr ref ref_gate vdd vdd pmos_rvt l=20n nfin=4 $ mux gates 4 to 8 fins, edge under 15 ps (sizing/tables/inverter_delay.csv)
Nntr ref ref_gate vss vss nmos_rvt l=20n nfin=4 $ same

* drive refb
Npcb refb split vdd vdd pmos_rvt l=20n nfin=4 $ same as the ref driver
Nncb refb split vss vss nmos_rvt l=20n nfin=4 $ same
Npbl refb_load refb vdd vdd pmos_rvt l=20n nfin=4 $ balances the ref_pd chain on ref
Nnbl refb_load refb vss vss nmos_rvt l=20n nfin=4 $ same

* delay ref_pd like the tap and internal buffer
Nptp tap ref vdd vdd pmos_rvt l=20n nfin=4 $ tap inverter size, about 5 ps a stage (sizing/tables/inverter_delay.csv)
Nntp tap ref vss vss nmos_rvt l=20n nfin=4 $ tap inverter size
Npdm dummy tap vdd vdd pmos_rvt l=20n nfin=4 $ stands for the output buffer input
Nndm dummy tap vss vss nmos_rvt l=20n nfin=4 $ same
Npbf ref_pd tap vdd vdd pmos_rvt l=20n nfin=4 $ internal buffer size
Nnbf ref_pd tap vss vss nmos_rvt l=20n nfin=4 $ internal buffer size

* drive ref_clk
Npck ref_clk in_n vdd vdd pmos_rvt l=20n nfin=2 $ logic clock pin, about 1 fF
Nnck ref_clk in_n vss vss nmos_rvt l=20n nfin=2 $ same

Cw_in_n in_n vss {cwire*wscale*cscale}
Cw_split split vss {cwire*wscale*cscale}
Cw_ref_gate ref_gate vss {cwire*wscale*cscale}
Cw_ref ref vss {cwire*wscale*cscale}
Cw_refb refb vss {cwire*wscale*cscale}
Cw_refb_load refb_load vss {cwire*wscale*cscale}
Cw_tap tap vss {cwire*wscale*cscale}
Cw_dummy dummy vss {cwire*wscale*cscale}
Cw_ref_pd ref_pd vss {cwire*wscale*cscale}
Cw_ref_clk ref_clk vss {cwire*wscale*cscale}
.ends
