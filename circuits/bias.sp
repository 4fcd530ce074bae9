* Bias reference and preset ladder

.subckt bias bias_en ibias vlo vmid vhi vdd vss

* Invert the enable
Neninvp bias_enb bias_en vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter
Neninvn bias_enb bias_en vss vss nmos_rvt l=20n nfin=2 $ minimum inverter

* Build the beta multiplier
Nmirp vbn vbp vdd vdd pmos_slvt l=20n nfin=8 $ matches Ndiodep, about 1.2 uA per fin
Ndiodep vbp vbp vdd vdd pmos_slvt l=20n nfin=8 $ slvt leaves headroom at 0.665 V
Ndioden vbn vbn vss vss nmos_slvt l=20n nfin=4 $ unit side of the multiplier
Nwide vbp vbn core_s vss nmos_slvt l=20n nfin=32 $ K = 8 against Ndioden
Rcore core_s vss {11k*rscale} $ sets about 10 uA per branch

* Source the pump reference
Nout ibias vbp vdd vdd pmos_slvt l=20n nfin=16 $ twice the core branch

* Hold off while bias_en is low
Noffp vbp bias_en vdd vdd pmos_rvt l=20n nfin=2 $ pulls the PMOS gates to vdd
Noffn vbn bias_enb vss vss nmos_rvt l=20n nfin=2 $ pulls the NMOS gates to vss

* Kick the core out of zero current
Nsense start vbp vdd vdd pmos_slvt l=20n nfin=2 $ pulls start high once current flows
Rstart start vss {2meg*rscale} $ weak pull-down, about 0.4 uA at most
Nkicken kick_s bias_enb vdd vdd pmos_rvt l=20n nfin=1 $ opens the kick path while bias_en is low
Nkick vbn start kick_s vdd pmos_rvt l=20n nfin=1 $ injects into the NMOS diode while start is low

* Divide vdd for the preset levels
Nladsw lad_top bias_enb vdd vdd pmos_slvt l=20n nfin=16 $ low drop, small beside the ladder
Rtop lad_top vhi {7.7k*rscale} $ less the switch, about 0.4 k
Rhi vhi vmid {1.25k*rscale} $ 50 mV step at about 40 uA
Rlo vmid vlo {1.25k*rscale} $ 50 mV step at about 40 uA
Rbot vlo vss {7.2k*rscale} $ puts vmid at 0.33 V for vdd = 0.70 V

* Load the local nets
Cw_bias_enb bias_enb vss {cwire*wscale*cscale}
Cw_vbp vbp vss {cwire*wscale*cscale}
Cw_vbn vbn vss {cwire*wscale*cscale}
Cw_core_s core_s vss {cwire*wscale*cscale}
Cw_start start vss {cwire*wscale*cscale}
Cw_kick_s kick_s vss {cwire*wscale*cscale}
Cw_lad_top lad_top vss {cwire*wscale*cscale}
Cw_ibias ibias vss {cwire*wscale*cscale}
Cw_vlo vlo vss {cwire*wscale*cscale}
Cw_vmid vmid vss {cwire*wscale*cscale}
Cw_vhi vhi vss {cwire*wscale*cscale}
.ends bias
