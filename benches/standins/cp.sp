* Charge pump stand-in

.subckt cp up upb dn dnb tr0 tr1 tr2 tr3 tr4 tr5 force_up ibias vc vdd vss
* trim code from the six bits
Bcode code vss v='1.6u*(u(v(tr0)-vdd/2) + 2*u(v(tr1)-vdd/2) + 4*u(v(tr2)-vdd/2) + 8*u(v(tr3)-vdd/2) + 16*u(v(tr4)-vdd/2) + 32*u(v(tr5)-vdd/2))'
Rcode code vss 1g

* soft switches keep the step size sane
Bpump vdd vc i='v(code)*(0.5*(1+tanh((v(up)-vdd/2)/0.02)) + 0.5*(1+tanh((v(force_up)-vdd/2)/0.02)) - 0.5*(1+tanh((v(dn)-vdd/2)/0.02)))'
Rdiode ibias vss 10k
.ends
