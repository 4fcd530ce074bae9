* Charge pump

.subckt cp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 force_up ibias vc vdd vss

* The up and dnb pins are left unconnected, because each source is switched at its
* own source terminal by upb or dn alone.

* Mirror the reference
Nref ibias ibias ref_s vss nmos_slvt l=20n nfin=29 $ 20 uA in, about 0.8 uA per bit-0 fin
Nrefsw ref_s vdd vss vss nmos_rvt l=20n nfin=29 $ always on, same ratio as the bit switches

* Sink the trimmed current
Nbit0 vbp ibias trim_s0 vss nmos_slvt l=20n nfin=1 $ bit 0, one unit
Nbit1 vbp ibias trim_s1 vss nmos_slvt l=20n nfin=2 $ binary by fins
Nbit2 vbp ibias trim_s2 vss nmos_slvt l=20n nfin=4 $ binary by fins
Nbit3 vbp ibias trim_s3 vss nmos_slvt l=20n nfin=8 $ binary by fins
Nbit4 vbp ibias trim_s4 vss nmos_slvt l=20n nfin=16 $ binary by fins
Nbit5 vbp ibias trim_s5 vss nmos_slvt l=20n nfin=32 $ binary by fins
Nsel0 trim_s0 tr0 vss vss nmos_rvt l=20n nfin=1 $ at the source for full gate drive, rvt for low leakage
Nsel1 trim_s1 tr1 vss vss nmos_rvt l=20n nfin=2 $ same fins as its bit
Nsel2 trim_s2 tr2 vss vss nmos_rvt l=20n nfin=4 $ same fins as its bit
Nsel3 trim_s3 tr3 vss vss nmos_rvt l=20n nfin=8 $ same fins as its bit
Nsel4 trim_s4 tr4 vss vss nmos_rvt l=20n nfin=16 $ same fins as its bit
Nsel5 trim_s5 tr5 vss vss nmos_rvt l=20n nfin=32 $ same fins as its bit

* Return it through the PMOS diode
Npdsw pd_s vss vdd vdd pmos_rvt l=20n nfin=8 $ always on, copies the up switch drop at the same density
Npdiode vbp vbp pd_s vdd pmos_slvt l=20n nfin=32 $ up to 50 uA, weak inversion for low Vdsat
Cvbp vbp vdd {200f*cscale} $ holds vbp against switch kicks

* Switch the up source
Nupsw up_s upb vdd vdd pmos_rvt l=20n nfin=16 $ rvt for low off leakage
Nupsrc vc vbp up_s vdd pmos_slvt l=20n nfin=64 $ twice the diode, so Icp is twice the trim current

* Add one up source on force_up
Nfinvp force_b force_up vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter
Nfinvn force_b force_up vss vss nmos_rvt l=20n nfin=2 $ minimum inverter
Nfusw fu_s force_b vdd vdd pmos_rvt l=20n nfin=16 $ same as Nupsw
Nfusrc vc vbp fu_s vdd pmos_slvt l=20n nfin=64 $ same as Nupsrc

* Switch the down source
Ndnsrc vc vbn dn_s vss nmos_slvt l=20n nfin=64 $ weak inversion, saturated near 0.1 V at vc = 0.2 V
Ndnsw dn_s dn vss vss nmos_rvt l=20n nfin=16 $ rvt for low off leakage

* Copy both sources in a replica
Nrepsw rep_ps vss vdd vdd pmos_rvt l=20n nfin=8 $ half of Nupsw, always on
Nrepup rep vbp rep_ps vdd pmos_slvt l=20n nfin=32 $ half of Nupsrc
Nrepdn rep vbn rep_ns vss nmos_slvt l=20n nfin=32 $ half of Ndnsrc
Nrepnsw rep_ns vdd vss vss nmos_rvt l=20n nfin=8 $ half of Ndnsw, always on

* Drive vbn until rep equals vc
Ntail amp_t vbp vdd vdd pmos_slvt l=20n nfin=4 $ 1/8 of the diode current, sets the vbn slew at start-up
Ninp amp_d rep amp_t vdd pmos_slvt l=20n nfin=4 $ PMOS pair keeps gain down to vc = 0.2 V
Ninn vbn vc amp_t vdd pmos_slvt l=20n nfin=4 $ matched to Ninp
Nldd amp_d amp_d vss vss nmos_slvt l=20n nfin=4 $ same fin density as Ndnsrc, so vbn sits near balance
Nldo vbn amp_d vss vss nmos_slvt l=20n nfin=4 $ mirror of Nldd
Cvbn vbn vss {400f*cscale} $ dominant pole of the replica loop, also holds vbn against dn kicks

* Load the local nets
Cw_ref_s ref_s vss {cwire*wscale*cscale}
Cw_trim_s0 trim_s0 vss {cwire*wscale*cscale}
Cw_trim_s1 trim_s1 vss {cwire*wscale*cscale}
Cw_trim_s2 trim_s2 vss {cwire*wscale*cscale}
Cw_trim_s3 trim_s3 vss {cwire*wscale*cscale}
Cw_trim_s4 trim_s4 vss {cwire*wscale*cscale}
Cw_trim_s5 trim_s5 vss {cwire*wscale*cscale}
Cw_pd_s pd_s vss {cwire*wscale*cscale}
Cw_vbp vbp vss {cwire*wscale*cscale}
Cw_up_s up_s vss {cwire*wscale*cscale}
Cw_force_b force_b vss {cwire*wscale*cscale}
Cw_fu_s fu_s vss {cwire*wscale*cscale}
Cw_dn_s dn_s vss {cwire*wscale*cscale}
Cw_rep_ps rep_ps vss {cwire*wscale*cscale}
Cw_rep rep vss {cwire*wscale*cscale}
Cw_rep_ns rep_ns vss {cwire*wscale*cscale}
Cw_amp_t amp_t vss {cwire*wscale*cscale}
Cw_amp_d amp_d vss {cwire*wscale*cscale}
Cw_vbn vbn vss {cwire*wscale*cscale}
Cw_vc vc vss {cwire*wscale*cscale}
.ends cp
