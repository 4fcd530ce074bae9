* Gray edge counter

* Inverter
.subckt counter_inv in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=2 $ equal tap load on u0 and u3, light logic elsewhere, sizing/tables/inverter_delay.csv
Np out in vdd vdd pmos_rvt l=20n nfin=2 $ matches the NMOS
.ends

* Pass a or b, out = s ? a : b
.subckt counter_mux a b s sb out vdd vss
Nan out s a vss nmos_rvt l=20n nfin=2 $ passes a while s is high
Nap out sb a vdd pmos_rvt l=20n nfin=2 $ full swing for a
Nbn out sb b vss nmos_rvt l=20n nfin=2 $ passes b while s is low
Nbp out s b vdd pmos_rvt l=20n nfin=2 $ full swing for b
.ends

* Rising-edge TSPC flop, qb = not d after clk rising
* Keep logic out of the input stage, because a gate stack there couples charge onto x while it floats with clk high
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

* Buffer the u0 clock, clk in phase with u0
Xload0 u0 clkb vdd vss counter_inv
Nclkn clk clkb vss vss nmos_lvt l=20n nfin=4 $ drives four flops, about 28 fins
Nclkp clk clkb vdd vdd pmos_lvt l=20n nfin=4 $ matches the NMOS

* Hold the state, g0 to g3 in phase with the state bits
Xflop0 d0 clk qb0 vdd vss counter_flop
Xflop1 d1 clk qb1 vdd vss counter_flop
Xflop2 d2 clk qb2 vdd vss counter_flop
Xflop3 d3 clk qb3 vdd vss counter_flop
Xg0 qb0 g0 vdd vss counter_inv
Xg1 qb1 g1 vdd vss counter_inv
Xg2 qb2 g2 vdd vss counter_inv
Xg3 qb3 g3 vdd vss counter_inv

* Find the sweep direction of g1 g0, down = g3 xor g2
Xdown qb2 g2 g3 qb3 down vdd vss counter_mux
Xdownb down downb vdd vss counter_inv

* Apply the mode to g0 and g1
* N = 12 skips the states 11 and 01 of g1 g0 while down is high, so both bits clear there
Xmodeb mode modeb vdd vss counter_inv
Nfulln downfull mode down vss nmos_rvt l=20n nfin=2 $ passes down for N = 16
Nfullp downfull modeb down vdd pmos_rvt l=20n nfin=2 $ full swing
Nfullz downfull modeb vss vss nmos_rvt l=20n nfin=1 $ static clear for N = 12
Nallown allow1 modeb downb vss nmos_rvt l=20n nfin=2 $ passes downb for N = 12
Nallowp allow1 mode downb vdd pmos_rvt l=20n nfin=2 $ full swing
Nallowh allow1 modeb vdd vdd pmos_rvt l=20n nfin=1 $ static set for N = 16

* Form the next state, d is g after the next clock
Xnext0 downfull downb g1 qb1 d0 vdd vss counter_mux
Nkeptn kept1 g1 allow1 vss nmos_rvt l=20n nfin=2 $ passes allow1 while g1 is high
Nkeptp kept1 qb1 allow1 vdd pmos_rvt l=20n nfin=2 $ full swing
Nkeptz kept1 qb1 vss vss nmos_rvt l=20n nfin=1 $ clears kept1 while g1 is low
Xnext1 downb kept1 g0 qb0 d1 vdd vss counter_mux
Xturn2 qb3 g2 g1 qb1 turn2 vdd vss counter_mux
Xnext2 g2 turn2 g0 qb0 d2 vdd vss counter_mux
Xturn3 g3 g2 g1 qb1 turn3 vdd vss counter_mux
Xnext3 g3 turn3 g0 qb0 d3 vdd vss counter_mux

* Decode the last state, en and wrap high for 1000
* g3 falls only when the state leaves 1000, so en = g3 and not d3 needs two inputs and leaves one gate after qb3 rises
Nenp1 ent qb3 vdd vdd pmos_lvt l=20n nfin=5 $ stack of two
Nenp2 en d3 ent vdd pmos_lvt l=20n nfin=5 $ stack of two, d3 falls last on entry
Nenn1 en qb3 vss vss nmos_lvt l=20n nfin=4 $ en falls one gate after qb3 rises
Nenn2 en d3 vss vss nmos_lvt l=20n nfin=2 $ single pull-down path
Xenb en enb vdd vss counter_inv
Nwrapn wrap enb vss vss nmos_rvt l=20n nfin=4 $ clocks a logic domain
Nwrapp wrap enb vdd vdd pmos_rvt l=20n nfin=4 $ matches the NMOS

* Latch the select on u3, s1 = not (en and inj_en and en at u3 rising)
* s1 falls at u3 rising in the last state and floats low from the u3 fall until en falls and sets it
Xload3 u3 c3 vdd vss counter_inv
Xclk3 c3 clk3 vdd vss counter_inv
Nsn1 s1 clk3 sn1 vss nmos_lvt l=20n nfin=4 $ stack of three, u3 to sel path
Nsn2 sn1 en sn2 vss nmos_lvt l=20n nfin=4 $ below the clock so that en rising shares no charge with s1
Nsn3 sn2 inj_en vss vss nmos_lvt l=20n nfin=4 $ static input at the bottom
Nsp s1 en vdd vdd pmos_lvt l=20n nfin=6 $ sel falls one gate after en, drives both select paths

* Drive sel and selb, sel through a pass gate and selb through an inverter
* sel rises after u3 and falls after u0, selb is its complement
Ntgn s1 vdd m2 vss nmos_lvt l=20n nfin=3 $ pass gate matches the inverter delay
Ntgp s1 vss m2 vdd pmos_lvt l=20n nfin=3 $ pass gate matches the inverter delay
Nman m1 s1 vss vss nmos_lvt l=20n nfin=3 $ inverter of the selb path
Nmap m1 s1 vdd vdd pmos_lvt l=20n nfin=3 $ inverter of the selb path
Nseln sel m2 vss vss nmos_lvt l=20n nfin=6 $ multiplexer gates, about 2 fF
Nselp sel m2 vdd vdd pmos_lvt l=20n nfin=6 $ matches the NMOS
Nselbn selb m1 vss vss nmos_lvt l=20n nfin=6 $ multiplexer gates, about 2 fF
Nselbp selb m1 vdd vdd pmos_lvt l=20n nfin=6 $ matches the NMOS

* Add wire loads
Cw_clkb clkb vss {cwire*wscale*cscale}
Cw_clk clk vss {cwire*wscale*cscale}
Cw_d0 d0 vss {cwire*wscale*cscale}
Cw_d1 d1 vss {cwire*wscale*cscale}
Cw_d2 d2 vss {cwire*wscale*cscale}
Cw_d3 d3 vss {cwire*wscale*cscale}
Cw_qb0 qb0 vss {cwire*wscale*cscale}
Cw_qb1 qb1 vss {cwire*wscale*cscale}
Cw_qb2 qb2 vss {cwire*wscale*cscale}
Cw_qb3 qb3 vss {cwire*wscale*cscale}
Cw_g0 g0 vss {cwire*wscale*cscale}
Cw_g1 g1 vss {cwire*wscale*cscale}
Cw_g2 g2 vss {cwire*wscale*cscale}
Cw_g3 g3 vss {cwire*wscale*cscale}
Cw_down down vss {cwire*wscale*cscale}
Cw_downb downb vss {cwire*wscale*cscale}
Cw_modeb modeb vss {cwire*wscale*cscale}
Cw_downfull downfull vss {cwire*wscale*cscale}
Cw_allow1 allow1 vss {cwire*wscale*cscale}
Cw_kept1 kept1 vss {cwire*wscale*cscale}
Cw_turn2 turn2 vss {cwire*wscale*cscale}
Cw_turn3 turn3 vss {cwire*wscale*cscale}
Cw_ent ent vss {cwire*wscale*cscale}
Cw_enb enb vss {cwire*wscale*cscale}
Cw_en en vss {cwire*wscale*cscale}
Cw_wrap wrap vss {cwire*wscale*cscale}
Cw_c3 c3 vss {cwire*wscale*cscale}
Cw_clk3 clk3 vss {cwire*wscale*cscale}
Cw_s1 s1 vss {cwire*wscale*cscale}
Cw_sn1 sn1 vss {cwire*wscale*cscale}
Cw_sn2 sn2 vss {cwire*wscale*cscale}
Cw_m1 m1 vss {cwire*wscale*cscale}
Cw_m2 m2 vss {cwire*wscale*cscale}
Cw_sel sel vss {cwire*wscale*cscale}
Cw_selb selb vss {cwire*wscale*cscale}
.ends
