* Edge counter stand-in on the ring's phase

* sel arms the idle integrator once the running one is in its last cycle, and en is high from the last
* state until the next cycle has passed its injected p0 edge.
.subckt counter_phase phase_a phase_b run_a run_b arm_a arm_b en vdd vss
+ select=15.5 enter=15.2 leave=0.3 edge=5p width=0.01 ramp=0.002

* Arm the idle integrator
Barm_a arm_a vss v = 0.5*(1+tanh((v(phase_b)-select)/width))
Barm_b arm_b vss v = 0.5*(1+tanh((v(phase_a)-select)/width))

* Drive en through an inverter
Bgate gate vss v = v(vdd)*(1
+ - 0.5*(1+tanh((v(phase_a)-enter)/ramp))*(1-v(run_b)*0.5*(1+tanh((v(phase_b)-leave)/ramp)))
+ - 0.5*(1+tanh((v(phase_b)-enter)/ramp))*(1-v(run_a)*0.5*(1+tanh((v(phase_a)-leave)/ramp))))
Rgate gate gate_rc {edge/1f}
Cgate gate_rc vss 1f
Nenn en gate_rc vss vss nmos_rvt l=20n nfin=2 $ counter output gate
Nenp en gate_rc vdd vdd pmos_rvt l=20n nfin=2 $ counter output gate
.ends counter_phase
