* every analysis kind into wrdata tables
vin in 0 dc 0.35 ac 1
r1 in out 1k
c1 out 0 1p
r2 out 0 2k
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
wrdata op.txt v(out) v(in)
dc vin 0 0.7 0.01
wrdata dc.txt v(out)
ac dec 10 1e6 1e9
wrdata ac.txt v(out)
noise v(out) vin dec 5 1e4 1e8
setplot previous
wrdata noise.txt onoise_spectrum
destroy all
tran 1p 0.5n 0 10p
wrdata tran.txt v(out)
quit
.endc
.end
