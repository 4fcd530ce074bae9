* Loop filter with preset

.subckt filter vc preset_en ps0 ps1 vlo vmid vhi vdd vss

* Filter vc
Rzero vc fz {1.2k*rscale} $ kick of about 0.4 of the integral step, so the error falls monotonically after a step although an early ring edge shortens the next injected cycle
Cint fz vss {1.5p*cscale} $ integrating capacitor, sets the loop gain with Icp
Cripple vc vss {0.1p*cscale} $ about C1/15, trims the resistor kick without eroding phase margin

* Invert the selects
Nps0bp ps0b ps0 vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter
Nps0bn ps0b ps0 vss vss nmos_rvt l=20n nfin=2 $ minimum inverter
Nps1bp ps1b ps1 vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter
Nps1bn ps1b ps1 vss vss nmos_rvt l=20n nfin=2 $ minimum inverter

* Decode vlo on 00
Nlop1 lo_b preset_en vdd vdd pmos_rvt l=20n nfin=2 $ static decode, speed not needed
Nlop2 lo_b ps1b vdd vdd pmos_rvt l=20n nfin=2
Nlop3 lo_b ps0b vdd vdd pmos_rvt l=20n nfin=2
Nlon1 lo_b preset_en lo_1 vss nmos_rvt l=20n nfin=2
Nlon2 lo_1 ps1b lo_2 vss nmos_rvt l=20n nfin=2
Nlon3 lo_2 ps0b vss vss nmos_rvt l=20n nfin=2
Nloip lo lo_b vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter
Nloin lo lo_b vss vss nmos_rvt l=20n nfin=2 $ minimum inverter

* Decode vmid on 01
Nmidp1 mid_b preset_en vdd vdd pmos_rvt l=20n nfin=2 $ static decode, speed not needed
Nmidp2 mid_b ps1b vdd vdd pmos_rvt l=20n nfin=2
Nmidp3 mid_b ps0 vdd vdd pmos_rvt l=20n nfin=2
Nmidn1 mid_b preset_en mid_1 vss nmos_rvt l=20n nfin=2
Nmidn2 mid_1 ps1b mid_2 vss nmos_rvt l=20n nfin=2
Nmidn3 mid_2 ps0 vss vss nmos_rvt l=20n nfin=2
Nmidip mid mid_b vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter
Nmidin mid mid_b vss vss nmos_rvt l=20n nfin=2 $ minimum inverter

* Decode vhi on 10
Nhip1 hi_b preset_en vdd vdd pmos_rvt l=20n nfin=2 $ static decode, speed not needed
Nhip2 hi_b ps1 vdd vdd pmos_rvt l=20n nfin=2
Nhip3 hi_b ps0b vdd vdd pmos_rvt l=20n nfin=2
Nhin1 hi_b preset_en hi_1 vss nmos_rvt l=20n nfin=2
Nhin2 hi_1 ps1 hi_2 vss nmos_rvt l=20n nfin=2
Nhin3 hi_2 ps0b vss vss nmos_rvt l=20n nfin=2
Nhiip hi hi_b vdd vdd pmos_rvt l=20n nfin=2 $ minimum inverter
Nhiin hi hi_b vss vss nmos_rvt l=20n nfin=2 $ minimum inverter

* Pass the preset level
Nlotn vc lo vlo vss nmos_lvt l=20n nfin=4 $ lvt for conduction near mid-rail, the ladder still dominates the settling
Nlotp vc lo_b vlo vdd pmos_lvt l=20n nfin=4 $ same as Nlotn
Nmidtn vc mid vmid vss nmos_lvt l=20n nfin=4 $ same as Nlotn
Nmidtp vc mid_b vmid vdd pmos_lvt l=20n nfin=4 $ same as Nlotn
Nhitn vc hi vhi vss nmos_lvt l=20n nfin=4 $ same as Nlotn
Nhitp vc hi_b vhi vdd pmos_lvt l=20n nfin=4 $ same as Nlotn

* Load the local nets
Cw_fz fz vss {cwire*wscale*cscale}
Cw_ps0b ps0b vss {cwire*wscale*cscale}
Cw_ps1b ps1b vss {cwire*wscale*cscale}
Cw_lo_b lo_b vss {cwire*wscale*cscale}
Cw_lo_1 lo_1 vss {cwire*wscale*cscale}
Cw_lo_2 lo_2 vss {cwire*wscale*cscale}
Cw_lo lo vss {cwire*wscale*cscale}
Cw_mid_b mid_b vss {cwire*wscale*cscale}
Cw_mid_1 mid_1 vss {cwire*wscale*cscale}
Cw_mid_2 mid_2 vss {cwire*wscale*cscale}
Cw_mid mid vss {cwire*wscale*cscale}
Cw_hi_b hi_b vss {cwire*wscale*cscale}
Cw_hi_1 hi_1 vss {cwire*wscale*cscale}
Cw_hi_2 hi_2 vss {cwire*wscale*cscale}
Cw_hi hi vss {cwire*wscale*cscale}
.ends filter
