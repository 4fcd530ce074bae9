* Charge pump

.subckt cp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 tr6 trr force_up ibias vc vdd vss

* Both sources run all the time and are steered between vc and the node dump by NMOS pairs of the
* same size, driven alike from the detector. The amplifier trims the down source until dump sits at
* vc, so the two currents are equal at the voltage where they are delivered.

* Mirror the reference
* Nref sets the unit: at 29 fins each code gives about 0.16 uA of Icp in range 0, and the unit scales
* inversely with its fins. Nrefsw must keep the same fins.
Nref ibias ibias ref_s vss nmos_slvt l=20n nfin=29 $ 20 uA in, about 0.8 uA per bit-0 fin
Nrefsw ref_s vdd vss vss nmos_rvt l=20n nfin=29 $ always on, same ratio as the bit switches

* Sink the trimmed current
Nbit0 vbp ibias trim_s0 vss nmos_slvt l=20n nfin=1 $ bit 0, one unit
Nbit1 vbp ibias trim_s1 vss nmos_slvt l=20n nfin=2 $ binary by fins
Nbit2 vbp ibias trim_s2 vss nmos_slvt l=20n nfin=4 $ binary by fins
Nbit3 vbp ibias trim_s3 vss nmos_slvt l=20n nfin=8 $ binary by fins
Nbit4 vbp ibias trim_s4 vss nmos_slvt l=20n nfin=16 $ binary by fins
Nbit5 vbp ibias trim_s5 vss nmos_slvt l=20n nfin=32 $ binary by fins
Nbit6 vbp ibias trim_s6 vss nmos_slvt l=20n nfin=64 $ binary by fins
Nsel0 trim_s0 tr0 vss vss nmos_rvt l=20n nfin=1 $ at the source for full gate drive, rvt for low leakage
Nsel1 trim_s1 tr1 vss vss nmos_rvt l=20n nfin=2 $ same fins as its bit
Nsel2 trim_s2 tr2 vss vss nmos_rvt l=20n nfin=4 $ same fins as its bit
Nsel3 trim_s3 tr3 vss vss nmos_rvt l=20n nfin=8 $ same fins as its bit
Nsel4 trim_s4 tr4 vss vss nmos_rvt l=20n nfin=16 $ same fins as its bit
Nsel5 trim_s5 tr5 vss vss nmos_rvt l=20n nfin=32 $ same fins as its bit
Nsel6 trim_s6 tr6 vss vss nmos_rvt l=20n nfin=64 $ same fins as its bit

* Return it through the PMOS diode
* Every PMOS device on vbp is a stacked rvt pair under an always-on rvt switch, with the fins of each
* switch in the ratio of Nfusw to its source. A single slvt device let DIBL bend the code line by 14 %
* between codes 6 and 38, the slvt diode fell out of saturation at low codes at 125 C, and without the
* switches the up source gave 12 to 40 % more than force_up.
Npdsw pd_s vss vdd vdd pmos_rvt l=20n nfin=40 $ always on, same drop per fin as Nfusw
Npdiode pd_m vbp pd_s vdd pmos_rvt l=20n nfin=160 $ 2.5 times each source
Npdiode2 vbp vbp pd_m vdd pmos_rvt l=20n nfin=160 $ stacked for low DIBL

* Halve the diode in range 1
* The second half is switched off by trr, so each code doubles while the bits keep their own density.
Nrngsw rng_s trr vdd vdd pmos_rvt l=20n nfin=40 $ on in range 0, same drop per fin as Npdsw
Nrngdiode rng_m vbp rng_s vdd pmos_rvt l=20n nfin=160 $ copy of Npdiode
Nrngdiode2 vbp vbp rng_m vdd pmos_rvt l=20n nfin=160 $ copy of Npdiode2
Cvbp vbp vdd {200f*cscale} $ holds vbp against switch kicks

* Steer the up source
Nupsw up_s vss vdd vdd pmos_rvt l=20n nfin=16 $ always on, copy of Nfusw, so force_up gives the up current
Nupsrc up_m vbp up_s vdd pmos_rvt l=20n nfin=64 $ size kept from the single slvt source
Nupsrc2 up_t vbp up_m vdd pmos_rvt l=20n nfin=64 $ stacked like the diode
Nupon up_t up vc vss nmos_slvt l=20n nfin=8 $ same pair as the down side, small, since its gate charge dominates at a few uA
Nupoff up_t upb dump vss nmos_slvt l=20n nfin=8 $ same as Nupon

* Steer the down source
Ndnsrc dn_t vbn vss vss nmos_slvt l=20n nfin=64 $ weak inversion, saturated near 0.1 V at vc = 0.2 V
Ndnon vc dn dn_t vss nmos_slvt l=20n nfin=8 $ same as Nupon
Ndnoff dump dnb dn_t vss nmos_slvt l=20n nfin=8 $ same as Nupon

* Cancel the switches' charge on vc
Nupdum vc upb vc vss nmos_slvt l=20n nfin=4 $ half of Nupon, driven by its complement
Ndndum vc dnb vc vss nmos_slvt l=20n nfin=4 $ half of Ndnon, driven by its complement
Cdump dump vss {2p*cscale} $ dump moves 0.04 mV for a 6 ps error at 12 uA

* Add one up source on force_up
Nfinvp force_b force_up vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter
Nfinvn force_b force_up vss vss nmos_rvt l=20n nfin=2 $ minimum inverter
Nfusw fu_s force_b vdd vdd pmos_rvt l=20n nfin=16 $ rvt for low off leakage
Nfusrc fu_m vbp fu_s vdd pmos_rvt l=20n nfin=64 $ same as Nupsrc
Nfusrc2 fu_d vbp fu_m vdd pmos_rvt l=20n nfin=64 $ same as Nupsrc2
Nfuon fu_d vdd vc vss nmos_slvt l=20n nfin=8 $ always on, copy of Nupon, so force_up sees the same drop as UP
Nfuclr fu_s force_b dump vss nmos_rvt l=20n nfin=2 $ holds fu_s at dump, near vc, while off, else 11 to 13 nA leak into vc at 125 C

* Drive vbn until dump equals vc
Ntailsw tail_s vss vdd vdd pmos_rvt l=20n nfin=4 $ always on, same drop per fin as Nupsw
Ntail tail_m vbp tail_s vdd pmos_rvt l=20n nfin=16 $ a quarter of Icp, sets the vbn slew and the loop's damping
Ntail2 amp_t vbp tail_m vdd pmos_rvt l=20n nfin=16 $ stacked like the diode
Ninp amp_d dump amp_t vdd pmos_slvt l=20n nfin=4 $ PMOS pair keeps gain down to vc = 0.2 V
Ninn vbn vc amp_t vdd pmos_slvt l=20n nfin=4 $ matched to Ninp
Nldd amp_d amp_d vss vss nmos_slvt l=20n nfin=8 $ same current density as Ndnsrc, so vbn sits at balance
Nldo vbn amp_d vss vss nmos_slvt l=20n nfin=8 $ mirror of Nldd
Rzero vbn vbn_z {48k*rscale} $ zero at 8 MHz, damps the loop with Cdump from about Icp = 6 uA up
Cvbn vbn_z vss {400f*cscale} $ integrates the amplifier current, so dump settles at vc

* Load the local nets
Cw_ref_s ref_s vss {cwire*wscale*cscale}
Cw_trim_s0 trim_s0 vss {cwire*wscale*cscale}
Cw_trim_s1 trim_s1 vss {cwire*wscale*cscale}
Cw_trim_s2 trim_s2 vss {cwire*wscale*cscale}
Cw_trim_s3 trim_s3 vss {cwire*wscale*cscale}
Cw_trim_s4 trim_s4 vss {cwire*wscale*cscale}
Cw_trim_s5 trim_s5 vss {cwire*wscale*cscale}
Cw_trim_s6 trim_s6 vss {cwire*wscale*cscale}
Cw_pd_s pd_s vss {cwire*wscale*cscale}
Cw_pd_m pd_m vss {cwire*wscale*cscale}
Cw_rng_s rng_s vss {cwire*wscale*cscale}
Cw_rng_m rng_m vss {cwire*wscale*cscale}
Cw_vbp vbp vss {cwire*wscale*cscale}
Cw_up_s up_s vss {cwire*wscale*cscale}
Cw_up_m up_m vss {cwire*wscale*cscale}
Cw_up_t up_t vss {cwire*wscale*cscale}
Cw_dn_t dn_t vss {cwire*wscale*cscale}
Cw_dump dump vss {cwire*wscale*cscale}
Cw_force_b force_b vss {cwire*wscale*cscale}
Cw_fu_s fu_s vss {cwire*wscale*cscale}
Cw_fu_m fu_m vss {cwire*wscale*cscale}
Cw_fu_d fu_d vss {cwire*wscale*cscale}
Cw_tail_s tail_s vss {cwire*wscale*cscale}
Cw_tail_m tail_m vss {cwire*wscale*cscale}
Cw_amp_t amp_t vss {cwire*wscale*cscale}
Cw_amp_d amp_d vss {cwire*wscale*cscale}
Cw_vbn vbn vss {cwire*wscale*cscale}
Cw_vbn_z vbn_z vss {cwire*wscale*cscale}
Cw_vc vc vss {cwire*wscale*cscale}
.ends cp
