* Phase-integrator ring stand-in

* Two phase integrators take turns, one for each reference cycle, so that the Nth edge of one cycle
* can still come after the next injection has restarted the ring. A phase counts ring periods from the
* injected p0 edge. A run latch holds an integrator running from its injection to the end of its cycle,
* and the idle integrator is cleared to its rest phase while the other one is in mid-cycle.
.subckt ring_phase vc ref refb arm_a arm_b phase_a phase_b run_a run_b u7 vdd vss
+ f0=4e9 f1=0 f2=0 v0=0.3 fmin=1e9 n=16 rest=-0.125 nth=15.9 edge=5p
+ width=0.01 ramp=0.002 tlatch=2p tclear=20p

* Integrate the fitted frequency of vc
* The multiplexer's own delay, from the reference edge to the injected p0 edge, runs at the fit
* point's rate. The pump's kicks on vc fall in that delay, and the transistor ring's next cycle does
* not feel them.
Cphase_a phase_a vss 1p
Cphase_b phase_b vss 1p
Bphase_a vss phase_a i = 1p*(f0 + (max(fmin, f0 + f1*(v(vc)-v0) + f2*(v(vc)-v0)^2) - f0)
+ *0.5*(1+tanh(v(phase_a)/width)))*v(run_a) - 1p*v(clear_a)*(v(phase_a)-rest)/tclear
Bphase_b vss phase_b i = 1p*(f0 + (max(fmin, f0 + f1*(v(vc)-v0) + f2*(v(vc)-v0)^2) - f0)
+ *0.5*(1+tanh(v(phase_b)/width)))*v(run_b) - 1p*v(clear_b)*(v(phase_b)-rest)/tclear

* Start on the reference while armed, stop at the end of the cycle
Crun_a run_a vss 1p
Crun_b run_b vss 1p
Brun_a vss run_a i = 1p*(0.5*(1+tanh((v(ref)-v(vdd)/2)/(0.05*v(vdd))))*v(arm_a)*(1-v(run_a))
+ - 0.5*(1+tanh((v(phase_a)-nth-0.75)/width))*v(run_a))/tlatch
Brun_b vss run_b i = 1p*(0.5*(1+tanh((v(ref)-v(vdd)/2)/(0.05*v(vdd))))*v(arm_b)*(1-v(run_b))
+ - 0.5*(1+tanh((v(phase_b)-nth-0.75)/width))*v(run_b))/tlatch

* Clear the idle integrator while the other is in mid-cycle
Bclear_a clear_a vss v = (1-v(run_a))*v(run_b)*0.25*(1+tanh((v(phase_b)-1)/width))*(1+tanh((n-2-v(phase_b))/width))
Bclear_b clear_b vss v = (1-v(run_b))*v(run_a)*0.25*(1+tanh((v(phase_a)-1)/width))*(1+tanh((n-2-v(phase_a))/width))

* Drive u7 high for half a period from the Nth edge
* The tap's input edge comes from an RC on a sharp step. An ideal source straight onto the gates
* leaves trapezoidal ringing that stalls the time step.
Bgate gate vss v = v(vdd)*(1
+ - v(run_a)*0.25*(1+tanh((v(phase_a)-nth)/ramp))*(1+tanh((nth+0.5-v(phase_a))/ramp))
+ - v(run_b)*0.25*(1+tanh((v(phase_b)-nth)/ramp))*(1+tanh((nth+0.5-v(phase_b))/ramp)))
Rgate gate gate_rc {edge/1f}
Cgate gate_rc vss 1f
Nu7n u7 gate_rc vss vss nmos_slvt l=20n nfin=3 $ internal tap buffer
Nu7p u7 gate_rc vdd vdd pmos_slvt l=20n nfin=3 $ internal tap buffer

* Load the reference outputs like the multiplexer gates
Nrefn ref_load ref vss vss nmos_slvt l=20n nfin=480 $ data device of the injecting path
Nrefp ref_load ref vdd vdd pmos_slvt l=20n nfin=480 $ data device of the injecting path
Nrefbn refb_load refb vss vss nmos_slvt l=20n nfin=480 $ data device of the injecting path
Nrefbp refb_load refb vdd vdd pmos_slvt l=20n nfin=480 $ data device of the injecting path
Cref_load ref_load vss 30f
Crefb_load refb_load vss 30f
.ends ring_phase
