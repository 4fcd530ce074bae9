* Output buffers

.subckt outbuf t0 t1 t2 t3 t4 t5 t6 t7 ck0 ck45 ck90 ck135 ck180 ck225 ck270 ck315 vdd vss

* Drive one flop clock each, ck(45k) inverted from tk and in phase with pk
Np0 ck0 t0 vdd vdd pmos_rvt l=20n nfin=3 $ clean flop clock edge at low power, sizing/tables/inverter_delay.csv
Nn0 ck0 t0 vss vss nmos_rvt l=20n nfin=3 $ clean flop clock edge at low power, sizing/tables/inverter_delay.csv
Np1 ck45 t1 vdd vdd pmos_rvt l=20n nfin=3 $ matched to ck0
Nn1 ck45 t1 vss vss nmos_rvt l=20n nfin=3 $ matched to ck0
Np2 ck90 t2 vdd vdd pmos_rvt l=20n nfin=3 $ matched to ck0
Nn2 ck90 t2 vss vss nmos_rvt l=20n nfin=3 $ matched to ck0
Np3 ck135 t3 vdd vdd pmos_rvt l=20n nfin=3 $ matched to ck0
Nn3 ck135 t3 vss vss nmos_rvt l=20n nfin=3 $ matched to ck0
Np4 ck180 t4 vdd vdd pmos_rvt l=20n nfin=3 $ matched to ck0
Nn4 ck180 t4 vss vss nmos_rvt l=20n nfin=3 $ matched to ck0
Np5 ck225 t5 vdd vdd pmos_rvt l=20n nfin=3 $ matched to ck0
Nn5 ck225 t5 vss vss nmos_rvt l=20n nfin=3 $ matched to ck0
Np6 ck270 t6 vdd vdd pmos_rvt l=20n nfin=3 $ matched to ck0
Nn6 ck270 t6 vss vss nmos_rvt l=20n nfin=3 $ matched to ck0
Np7 ck315 t7 vdd vdd pmos_rvt l=20n nfin=3 $ matched to ck0
Nn7 ck315 t7 vss vss nmos_rvt l=20n nfin=3 $ matched to ck0

Cw_ck0 ck0 vss {cwire*wscale*cscale}
Cw_ck45 ck45 vss {cwire*wscale*cscale}
Cw_ck90 ck90 vss {cwire*wscale*cscale}
Cw_ck135 ck135 vss {cwire*wscale*cscale}
Cw_ck180 ck180 vss {cwire*wscale*cscale}
Cw_ck225 ck225 vss {cwire*wscale*cscale}
Cw_ck270 ck270 vss {cwire*wscale*cscale}
Cw_ck315 ck315 vss {cwire*wscale*cscale}
.ends outbuf
