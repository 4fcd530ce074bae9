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
Nclkn clk clkb vss vss nmos_lvt l=20n nfin=3 $ drives four flops, about 28 fins, light load on clkb
Nclkp clk clkb vdd vdd pmos_lvt l=20n nfin=3 $ matches the NMOS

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

* Decode the last state, last and wrap high for 1000
* g3 falls only when the state leaves 1000, so last = g3 and not d3 needs two inputs and leaves one gate after qb3 rises
Nlastp1 lastt qb3 vdd vdd pmos_lvt l=20n nfin=5 $ stack of two
Nlastp2 last d3 lastt vdd pmos_lvt l=20n nfin=5 $ stack of two, d3 falls last on entry
Nlastn1 last qb3 vss vss nmos_lvt l=20n nfin=4 $ last falls one gate after qb3 rises
Nlastn2 last d3 vss vss nmos_lvt l=20n nfin=2 $ single pull-down path
Xlastb last lastb vdd vss counter_inv
Nwrapn wrap lastb vss vss nmos_rvt l=20n nfin=4 $ clocks a logic domain
Nwrapp wrap lastb vdd vdd pmos_rvt l=20n nfin=4 $ matches the NMOS

* Buffer the u3 clock, clk3 in phase with u3
Xload3 u3 c3 vdd vss counter_inv
Nclk3n clk3 c3 vss vss nmos_lvt l=20n nfin=4 $ drives the set and clear stacks, about 18 fins
Nclk3p clk3 c3 vdd vdd pmos_lvt l=20n nfin=4 $ matches the NMOS

* Hold en on e1, en = last or not e1
* e1 falls at u3 rising in the last state and rises at u0 rising once u3 has fallen, so en covers the
* ring's own fb rising edge even when the reference injects early and the state has already moved on.
Nes1 e1 last es vss nmos_lvt l=20n nfin=1 $ last next to e1, so u3 rising in other states shares no charge with it
Nes2 es clk3 vss vss nmos_lvt l=20n nfin=1 $ not timing critical, e1 has until 8d
Nec1 ec clk3 vdd vdd pmos_lvt l=20n nfin=1 $ clear stack, open while u3 is low
Nec2 e1 clkb ec vdd pmos_lvt l=20n nfin=1 $ clear stack, light load on clkb
Nek e1 en vdd vdd pmos_lvt l=20n nfin=1 $ holds e1 high outside the last state
Nenp1 en lastb vdd vdd pmos_lvt l=20n nfin=2 $ detector enable input and one keeper gate
Nenp2 en e1 vdd vdd pmos_lvt l=20n nfin=2 $ same
Nenn1 en lastb enx vss nmos_lvt l=20n nfin=2 $ stack of two
Nenn2 enx e1 vss vss nmos_lvt l=20n nfin=2 $ stack of two

* Time out the select hold
* When the reference comes so early that the ring's own Nth edge dies in the multiplexer, u3 never
* falls and the held select would stop the ring. tm ramps up once the state has left 1000 and ends the
* hold 80 ps (ff) to 210 ps (ss) after u0, later than a surviving fb edge can still rise.
Ntr tm last vss vss nmos_lvt l=20n nfin=2 $ clears the timer within a gate on entry
Ntc1 tm1 last vdd vdd pmos_rvt l=20n nfin=1 $ weak stack of three sets the ramp
Ntc2 tm2 last tm1 vdd pmos_rvt l=20n nfin=1 $ same
Ntc3 tm last tm2 vdd pmos_rvt l=20n nfin=1 $ same
Ctm tm vss {1.2f*cscale}
Ntin timeout tm vss vss nmos_rvt l=20n nfin=1 $ light load on the ramp
Ntip timeout tm vdd vdd pmos_rvt l=20n nfin=1 $ same

* Arm the select in the last state while injection is on
Narmp1 armb last vdd vdd pmos_lvt l=20n nfin=2 $ not timing critical, arm has until 3d
Narmp2 armb inj_en vdd vdd pmos_lvt l=20n nfin=2 $ same
Narmn1 armb last armx vss nmos_lvt l=20n nfin=2 $ stack of two
Narmn2 armx inj_en vss vss nmos_lvt l=20n nfin=2 $ stack of two
Narmn arm armb vss vss nmos_lvt l=20n nfin=3 $ drives the set stack
Narmp arm armb vdd vdd pmos_lvt l=20n nfin=3 $ matches the NMOS

* Hold the select on s1, low while sel is on
* s1 falls at u3 rising in the last state and rises at u0 rising once u3 has fallen. When the
* reference injects early, u0 rises before the ring's own fb has risen, and u3 (the other rail of the
* last stage) still high holds sel on until fb is high or the timer runs out.
Nsn1 s1 clk3 sn1 vss nmos_slvt l=20n nfin=8 $ stack of two, u3 to sel path
Nsn2 sn1 arm vss vss nmos_slvt l=20n nfin=8 $ below the clock so that arm rising shares no charge with s1
Nsc1 sc clkb vdd vdd pmos_slvt l=20n nfin=8 $ clear stack, open while u0 is high
Nsc2 s1 clk3 sc vdd pmos_slvt l=20n nfin=8 $ clear stack, u3 next to s1 because the held select ends on it
Nst s1 timeout vdd vdd pmos_lvt l=20n nfin=2 $ ends the hold, and holds s1 high outside the last state

* Drive sel and selb
* Each select line carries the gates of six 384-fin select devices, about 125 fF, so both lines are
* tapered up from s1 in steps of about five. sel is three gates from s1 and selb four.
Nsan sa s1 vss vss nmos_slvt l=20n nfin=12 $ light load on s1
Nsap sa s1 vdd vdd pmos_slvt l=20n nfin=12 $ matches the NMOS
Nsbn sb sa vss vss nmos_slvt l=20n nfin=48 $ fanout of four
Nsbp sb sa vdd vdd pmos_slvt l=20n nfin=48 $ matches the NMOS
Nseln sel sb vss vss nmos_slvt l=20n nfin=240 $ fanout of five into the select line
Nselp sel sb vdd vdd pmos_slvt l=20n nfin=240 $ matches the NMOS
Nsdn sd sa vss vss nmos_slvt l=20n nfin=12 $ selb branch
Nsdp sd sa vdd vdd pmos_slvt l=20n nfin=12 $ matches the NMOS
Nsen se sd vss vss nmos_slvt l=20n nfin=48 $ fanout of four
Nsep se sd vdd vdd pmos_slvt l=20n nfin=48 $ matches the NMOS
Nselbn selb se vss vss nmos_slvt l=20n nfin=240 $ fanout of five into the select line
Nselbp selb se vdd vdd pmos_slvt l=20n nfin=240 $ matches the NMOS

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
Cw_lastt lastt vss {cwire*wscale*cscale}
Cw_last last vss {cwire*wscale*cscale}
Cw_lastb lastb vss {cwire*wscale*cscale}
Cw_e1 e1 vss {cwire*wscale*cscale}
Cw_es es vss {cwire*wscale*cscale}
Cw_ec ec vss {cwire*wscale*cscale}
Cw_en en vss {cwire*wscale*cscale}
Cw_enx enx vss {cwire*wscale*cscale}
Cw_tm tm vss {cwire*wscale*cscale}
Cw_tm1 tm1 vss {cwire*wscale*cscale}
Cw_tm2 tm2 vss {cwire*wscale*cscale}
Cw_timeout timeout vss {cwire*wscale*cscale}
Cw_wrap wrap vss {cwire*wscale*cscale}
Cw_c3 c3 vss {cwire*wscale*cscale}
Cw_clk3 clk3 vss {cwire*wscale*cscale}
Cw_armb armb vss {cwire*wscale*cscale}
Cw_armx armx vss {cwire*wscale*cscale}
Cw_arm arm vss {cwire*wscale*cscale}
Cw_s1 s1 vss {cwire*wscale*cscale}
Cw_sn1 sn1 vss {cwire*wscale*cscale}
Cw_sc sc vss {cwire*wscale*cscale}
Cw_sa sa vss {cwire*wscale*cscale}
Cw_sb sb vss {cwire*wscale*cscale}
Cw_sd sd vss {cwire*wscale*cscale}
Cw_se se vss {cwire*wscale*cscale}
Cw_sel sel vss {cwire*wscale*cscale}
Cw_selb selb vss {cwire*wscale*cscale}
.ends
