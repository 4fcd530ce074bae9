* Gray edge counter

* Inverter
.subckt counter_inv in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=2 $ equal tap load on u0 and u3, light logic elsewhere, sizing/tables/inverter_delay.csv
Np out in vdd vdd pmos_rvt l=20n nfin=2 $ matches the NMOS
.ends

* Two-input NAND
.subckt counter_nand2 a b out vdd vss
Nna out a mid vss nmos_rvt l=20n nfin=2 $ stack of two drives the latch input gates
Nnb mid b vss vss nmos_rvt l=20n nfin=2 $ same as the upper device
Npa out a vdd vdd pmos_rvt l=20n nfin=2 $ single pull-up path
Npb out b vdd vdd pmos_rvt l=20n nfin=2 $ single pull-up path
Cw_mid mid vss {cwire*wscale*cscale}
.ends

* Two-input NOR
.subckt counter_nor2 a b out vdd vss
Npa mid a vdd vdd pmos_rvt l=20n nfin=2 $ stack of two, off the critical path
Npb out b mid vdd pmos_rvt l=20n nfin=2 $ same as the upper device
Nna out a vss vss nmos_rvt l=20n nfin=2 $ single pull-down path
Nnb out b vss vss nmos_rvt l=20n nfin=2 $ single pull-down path
Cw_mid mid vss {cwire*wscale*cscale}
.ends

* AND-OR-invert, out = not (a.b + c.d)
.subckt counter_aoi22 a b c d out vdd vss
Nna out a mid1 vss nmos_rvt l=20n nfin=2 $ stack of two
Nnb mid1 b vss vss nmos_rvt l=20n nfin=2 $ same as the upper device
Nnc out c mid2 vss nmos_rvt l=20n nfin=2 $ stack of two
Nnd mid2 d vss vss nmos_rvt l=20n nfin=2 $ same as the upper device
Npa top a vdd vdd pmos_rvt l=20n nfin=2 $ stack of two groups
Npb top b vdd vdd pmos_rvt l=20n nfin=2 $ stack of two groups
Npc out c top vdd pmos_rvt l=20n nfin=2 $ stack of two groups
Npd out d top vdd pmos_rvt l=20n nfin=2 $ stack of two groups
Cw_mid1 mid1 vss {cwire*wscale*cscale}
Cw_mid2 mid2 vss {cwire*wscale*cscale}
Cw_top top vss {cwire*wscale*cscale}
.ends

* OR-AND-invert, out = not ((a + b).(c + d))
.subckt counter_oai22 a b c d out vdd vss
Nna out a mid vss nmos_rvt l=20n nfin=2 $ stack of two groups
Nnb out b mid vss nmos_rvt l=20n nfin=2 $ stack of two groups
Nnc mid c vss vss nmos_rvt l=20n nfin=2 $ stack of two groups
Nnd mid d vss vss nmos_rvt l=20n nfin=2 $ stack of two groups
Npa top1 a vdd vdd pmos_rvt l=20n nfin=2 $ stack of two, has most of a cycle
Npb out b top1 vdd pmos_rvt l=20n nfin=2 $ same as the upper device
Npc top2 c vdd vdd pmos_rvt l=20n nfin=2 $ stack of two
Npd out d top2 vdd pmos_rvt l=20n nfin=2 $ same as the upper device
Cw_mid mid vss {cwire*wscale*cscale}
Cw_top1 top1 vss {cwire*wscale*cscale}
Cw_top2 top2 vss {cwire*wscale*cscale}
.ends

* OR-AND-invert, out = not ((a + b).(c + d + e))
.subckt counter_oai32 a b c d e out vdd vss
Nna out a mid vss nmos_rvt l=20n nfin=2 $ stack of two groups
Nnb out b mid vss nmos_rvt l=20n nfin=2 $ stack of two groups
Nnc mid c vss vss nmos_rvt l=20n nfin=2 $ stack of two groups
Nnd mid d vss vss nmos_rvt l=20n nfin=2 $ stack of two groups
Nne mid e vss vss nmos_rvt l=20n nfin=2 $ stack of two groups
Npa top1 a vdd vdd pmos_rvt l=20n nfin=2 $ stack of two, has most of a cycle
Npb out b top1 vdd pmos_rvt l=20n nfin=2 $ same as the upper device
Npc top2 c vdd vdd pmos_rvt l=20n nfin=2 $ stack of three, has most of a cycle
Npd top3 d top2 vdd pmos_rvt l=20n nfin=2 $ same as the upper device
Npe out e top3 vdd pmos_rvt l=20n nfin=2 $ same as the upper device
Cw_mid mid vss {cwire*wscale*cscale}
Cw_top1 top1 vss {cwire*wscale*cscale}
Cw_top2 top2 vss {cwire*wscale*cscale}
Cw_top3 top3 vss {cwire*wscale*cscale}
.ends

* Rising-edge TSPC flop, qb = not d after clk rising
.subckt counter_flop d clk qb vdd vss
Nin1p xp d vdd vdd pmos_rvt l=20n nfin=2 $ input stage, open while clk is low
Nin1k x clk xp vdd pmos_rvt l=20n nfin=2 $ clock next to x
Nin1n x d vss vss nmos_rvt l=20n nfin=2 $ input stage
Npre y clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge has the whole low phase
Nevx y x ey vss nmos_lvt l=20n nfin=2 $ y must fall before qb dips far
Nevc ey clk vss vss nmos_lvt l=20n nfin=2 $ same as the upper device
Nup qb y vdd vdd pmos_lvt l=20n nfin=3 $ qb fans out to about 16 fins
Noutc qb clk eq vss nmos_lvt l=20n nfin=2 $ clock next to the output
Nouty eq y vss vss nmos_lvt l=20n nfin=2 $ outer device of the stack
Cw_xp xp vss {cwire*wscale*cscale}
Cw_x x vss {cwire*wscale*cscale}
Cw_y y vss {cwire*wscale*cscale}
Cw_ey ey vss {cwire*wscale*cscale}
Cw_eq eq vss {cwire*wscale*cscale}
.ends

.subckt counter u0 u3 mode inj_en sel selb en wrap g0 g1 g2 g3 vdd vss

* Clock from u0, clk in phase with u0
Xload0 u0 clkb vdd vss counter_inv
Nclkn clk clkb vss vss nmos_lvt l=20n nfin=4 $ drives four flops, about 28 fins
Nclkp clk clkb vdd vdd pmos_lvt l=20n nfin=4 $ matches the NMOS

* Next state, d is g after the next clock
Xmodeb mode modeb vdd vss counter_inv
Xnext0 x q1 nx qb1 modeb d0 vdd vss counter_oai32
Xnext1 x z nx na modeb d1 vdd vss counter_oai32
Xnext2 qb2 a q3 na d2 vdd vss counter_oai22
Xnext3 qb2 nz qb3 z d3 vdd vss counter_oai22

* State flops
Xflop0 d0 clk qb0 vdd vss counter_flop
Xflop1 d1 clk qb1 vdd vss counter_flop
Xflop2 d2 clk qb2 vdd vss counter_flop
Xflop3 d3 clk qb3 vdd vss counter_flop

* State bits, both senses
Xq0 qb0 q0 vdd vss counter_inv
Xq1 qb1 q1 vdd vss counter_inv
Xq2 qb2 q2 vdd vss counter_inv
Xq3 qb3 q3 vdd vss counter_inv

* Shared terms
Xxor q2 q3 qb2 qb3 x vdd vss counter_aoi22
Xxnor q2 qb3 qb2 q3 nx vdd vss counter_aoi22
Xa qb1 q0 a vdd vss counter_nor2
Xna q1 qb0 na vdd vss counter_nand2
Xz q1 q0 z vdd vss counter_nor2
Xnz qb1 qb0 nz vdd vss counter_nand2

* Last state, registered from the next state so that en leaves with the clock
* en, wrap and enr are in phase with each other and high for the last state
Xlast3 d3 d3b vdd vss counter_inv
Nnextp1 n1 d3b vdd vdd pmos_rvt l=20n nfin=3 $ stack of four, has most of a cycle
Nnextp2 n2 d2 n1 vdd pmos_rvt l=20n nfin=3 $ stack of four
Nnextp3 n3 d1 n2 vdd pmos_rvt l=20n nfin=3 $ stack of four
Nnextp4 next d0 n3 vdd pmos_rvt l=20n nfin=3 $ stack of four
Nnextn1 next d3b vss vss nmos_rvt l=20n nfin=1 $ single pull-down path
Nnextn2 next d2 vss vss nmos_rvt l=20n nfin=1 $ single pull-down path
Nnextn3 next d1 vss vss nmos_rvt l=20n nfin=1 $ single pull-down path
Nnextn4 next d0 vss vss nmos_rvt l=20n nfin=1 $ single pull-down path
Xnext next nextb vdd vss counter_inv
Xflop4 nextb clk enr vdd vss counter_flop
Nenbn enb enr vss vss nmos_lvt l=20n nfin=2 $ enr is dynamic, so it only drives gates nearby
Nenbp enb enr vdd vdd pmos_lvt l=20n nfin=2 $ matches the NMOS
Nenn en enb vss vss nmos_lvt l=20n nfin=3 $ detector input and select flop
Nenp en enb vdd vdd pmos_lvt l=20n nfin=3 $ matches the NMOS
Nwrapn wrap enb vss vss nmos_rvt l=20n nfin=4 $ clocks a logic domain
Nwrapp wrap enb vdd vdd pmos_rvt l=20n nfin=4 $ matches the NMOS
Xinject en inj_en enib vdd vss counter_nand2

* Output buffers, in phase with the state
Xg0 qb0 g0 vdd vss counter_inv
Xg1 qb1 g1 vdd vss counter_inv
Xg2 qb2 g2 vdd vss counter_inv
Xg3 qb3 g3 vdd vss counter_inv

* Select flop on u3, q3s takes (en and inj_en) at u3 rising
Xload3 u3 c3 vdd vss counter_inv
Nf1p f1 enib vdd vdd pmos_lvt l=20n nfin=1 $ input stage, has three eighths of a cycle
Nf1n f1 enib f1s vss nmos_lvt l=20n nfin=1 $ input stage
Nf1c f1s c3 vss vss nmos_lvt l=20n nfin=1 $ opens the input stage while c3 is high
Nf2c f2 c3 vss vss nmos_lvt l=20n nfin=1 $ discharges f2 while c3 is high
Nf2x f2s f1 vdd vdd pmos_lvt l=20n nfin=2 $ evaluate
Nf2k f2 c3 f2s vdd pmos_lvt l=20n nfin=2 $ evaluate
Nf3y f3s f2 vdd vdd pmos_lvt l=20n nfin=3 $ u3 to sel path
Nf3k q3s c3 f3s vdd pmos_lvt l=20n nfin=3 $ u3 to sel path
Nf3n q3s f2 vss vss nmos_lvt l=20n nfin=2 $ clears q3s when en has gone

* Select, sel = en and q3s
* sel rises after u3 and falls after u0, selb is its complement
Nsn1 s1 enr sn1 vss nmos_lvt l=20n nfin=4 $ sel falls with the registered en, the later input on top
Nsn2 sn1 q3s vss vss nmos_lvt l=20n nfin=4 $ stack of two
Nsp1 s1 enr vdd vdd pmos_lvt l=20n nfin=3 $ single pull-up path
Nsp2 s1 q3s vdd vdd pmos_lvt l=20n nfin=3 $ single pull-up path

* Complementary drivers, sel through a pass gate and selb through an inverter
Ntgn s1 vdd m2 vss nmos_lvt l=20n nfin=3 $ pass gate matches the inverter delay
Ntgp s1 vss m2 vdd pmos_lvt l=20n nfin=3 $ pass gate matches the inverter delay
Nman m1 s1 vss vss nmos_lvt l=20n nfin=3 $ inverter of the selb path
Nmap m1 s1 vdd vdd pmos_lvt l=20n nfin=3 $ inverter of the selb path
Nx1n m1 m2 vss vss nmos_lvt l=20n nfin=1 $ weak cross pair aligns m1 and m2
Nx1p m1 m2 vdd vdd pmos_lvt l=20n nfin=1 $ weak cross pair aligns m1 and m2
Nx2n m2 m1 vss vss nmos_lvt l=20n nfin=1 $ weak cross pair aligns m1 and m2
Nx2p m2 m1 vdd vdd pmos_lvt l=20n nfin=1 $ weak cross pair aligns m1 and m2
Nseln sel m2 vss vss nmos_lvt l=20n nfin=6 $ multiplexer gates, about 2 fF
Nselp sel m2 vdd vdd pmos_lvt l=20n nfin=6 $ matches the NMOS
Nselbn selb m1 vss vss nmos_lvt l=20n nfin=6 $ multiplexer gates, about 2 fF
Nselbp selb m1 vdd vdd pmos_lvt l=20n nfin=6 $ matches the NMOS

* Wire loads
Cw_clkb clkb vss {cwire*wscale*cscale}
Cw_clk clk vss {cwire*wscale*cscale}
Cw_modeb modeb vss {cwire*wscale*cscale}
Cw_d0 d0 vss {cwire*wscale*cscale}
Cw_d1 d1 vss {cwire*wscale*cscale}
Cw_d2 d2 vss {cwire*wscale*cscale}
Cw_d3 d3 vss {cwire*wscale*cscale}
Cw_qb0 qb0 vss {cwire*wscale*cscale}
Cw_qb1 qb1 vss {cwire*wscale*cscale}
Cw_qb2 qb2 vss {cwire*wscale*cscale}
Cw_qb3 qb3 vss {cwire*wscale*cscale}
Cw_q0 q0 vss {cwire*wscale*cscale}
Cw_q1 q1 vss {cwire*wscale*cscale}
Cw_q2 q2 vss {cwire*wscale*cscale}
Cw_q3 q3 vss {cwire*wscale*cscale}
Cw_x x vss {cwire*wscale*cscale}
Cw_nx nx vss {cwire*wscale*cscale}
Cw_a a vss {cwire*wscale*cscale}
Cw_na na vss {cwire*wscale*cscale}
Cw_z z vss {cwire*wscale*cscale}
Cw_nz nz vss {cwire*wscale*cscale}
Cw_d3b d3b vss {cwire*wscale*cscale}
Cw_n1 n1 vss {cwire*wscale*cscale}
Cw_n2 n2 vss {cwire*wscale*cscale}
Cw_n3 n3 vss {cwire*wscale*cscale}
Cw_next next vss {cwire*wscale*cscale}
Cw_nextb nextb vss {cwire*wscale*cscale}
Cw_enr enr vss {cwire*wscale*cscale}
Cw_enb enb vss {cwire*wscale*cscale}
Cw_enib enib vss {cwire*wscale*cscale}
Cw_en en vss {cwire*wscale*cscale}
Cw_wrap wrap vss {cwire*wscale*cscale}
Cw_g0 g0 vss {cwire*wscale*cscale}
Cw_g1 g1 vss {cwire*wscale*cscale}
Cw_g2 g2 vss {cwire*wscale*cscale}
Cw_g3 g3 vss {cwire*wscale*cscale}
Cw_c3 c3 vss {cwire*wscale*cscale}
Cw_f1 f1 vss {cwire*wscale*cscale}
Cw_f1s f1s vss {cwire*wscale*cscale}
Cw_f2 f2 vss {cwire*wscale*cscale}
Cw_f2s f2s vss {cwire*wscale*cscale}
Cw_f3s f3s vss {cwire*wscale*cscale}
Cw_q3s q3s vss {cwire*wscale*cscale}
Cw_s1 s1 vss {cwire*wscale*cscale}
Cw_sn1 sn1 vss {cwire*wscale*cscale}
Cw_m1 m1 vss {cwire*wscale*cscale}
Cw_m2 m2 vss {cwire*wscale*cscale}
Cw_sel sel vss {cwire*wscale*cscale}
Cw_selb selb vss {cwire*wscale*cscale}
.ends
