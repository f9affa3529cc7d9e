* Running stand-in: four latches toggling with set drops under their loads, and set tail voltages
.param am_on=0.4 am_off=0 as_on=0.4 as_off=0 bm_on=0.35 bm_off=0 bs_on=0.45 bs_off=0
.param a_period=2 as_period=2 b_period=4 bm_period=4 b_edge=0.05
.param am_tail_track=0.33 am_tail_hold=0.38 as_tail_track=0.40 as_tail_hold=0.36
.param bm_tail_track=0.52 bm_tail_hold=0.50 bs_tail_track=0.47 bs_tail_hold=0.49
.param replica_start=0.4 replica_end=0.4
.param cm_on=0.38 cs_on=0.42 l_on=0.36 m_on=0.37 s_on=0.39 x_on=0.41 x_off=0 l_period=1e6
.param cm_tail_track=0.55 cm_tail_hold=0.53 cs_tail_track=0.56 cs_tail_hold=0.58
.param l_tail_track=0.61 l_tail_hold=0.60 m_tail_track=0.62 m_tail_hold=0.64
.param s_tail_track=0.57 s_tail_hold=0.59 x_tail=0.51

* The divide-by-8 blocks: div2c flips every two q2 flips, the mux follows q2 and the select stays put
.subckt isspra_top vdd vss inp inn iref div8 out
xdiv2a vdd vss ck2p ck2n standin_div2a
xdiv2b vdd vss q2p q2n standin_div2b
xbias vdd vss vbn standin_bias
xdiv2c vdd vss q3p q3n standin_div2c
xselect vdd vss selp seln standin_select
xmux vdd vss qp qn standin_mux

* Replica drop, which may drift in the last 200 ns
vrep vdd rep pwl(0 {replica_start} 0.8u {replica_start} 1.03u {replica_end})

* Pin terminations
rterminp inp vss 1k
rterminn inn vss 1k
rtermiref iref vss 1k
rtermout out vss 1k
.ends isspra_top

* First stage under a 0.2 V head, outputs flipping a fifth of a half period after an input zero crossing
.subckt standin_div2a vdd vss outp outn
vhead vdd top 0.2
vmp top mp pulse({am_off} {am_on} {0.1/fin} {0.05/fin} {0.05/fin} {a_period/(2*fin) - 0.05/fin} {a_period/fin})
vmn top mn pulse({am_on} {am_off} {0.1/fin} {0.05/fin} {0.05/fin} {a_period/(2*fin) - 0.05/fin} {a_period/fin})
vsp top outp pulse({as_off} {as_on} {0.6/fin} {0.05/fin} {0.05/fin} {as_period/(2*fin) - 0.05/fin} {as_period/fin})
vsn top outn pulse({as_on} {as_off} {0.6/fin} {0.05/fin} {0.05/fin} {as_period/(2*fin) - 0.05/fin} {as_period/fin})
vmtail mtail vss pulse({am_tail_track} {am_tail_hold} 0 1p 1p {0.5/fin} {1/fin})
vstail stail vss pulse({as_tail_track} {as_tail_hold} 0 1p 1p {0.5/fin} {1/fin})
.ends standin_div2a

* Second stage under vdd, flipping every two input periods just after the first stage's slave
.subckt standin_div2b vdd vss outp outn
vmp vdd mp pulse({bm_off} {bm_on} {0.65/fin} {b_edge/fin} {b_edge/fin} {bm_period/(2*fin) - b_edge/fin} {bm_period/fin})
vmn vdd mn pulse({bm_on} {bm_off} {0.65/fin} {b_edge/fin} {b_edge/fin} {bm_period/(2*fin) - b_edge/fin} {bm_period/fin})
vsp vdd outp pulse({bs_off} {bs_on} {1.65/fin} {b_edge/fin} {b_edge/fin} {b_period/(2*fin) - b_edge/fin} {b_period/fin})
vsn vdd outn pulse({bs_on} {bs_off} {1.65/fin} {b_edge/fin} {b_edge/fin} {b_period/(2*fin) - b_edge/fin} {b_period/fin})
vmtail mtail vss pulse({bm_tail_track} {bm_tail_hold} {0.6/fin} 1p 1p {1/fin} {2/fin})
vstail stail vss pulse({bs_tail_track} {bs_tail_hold} {0.6/fin} 1p 1p {1/fin} {2/fin})
.ends standin_div2b

* Replica tail of a square-law device with a 0.2 V saturation voltage at vbn = 0.7 V
.subckt standin_bias vdd vss vbn
vvbn vbn vss 0.7
rtail vdd tail 10k
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8
.ends standin_bias

.subckt sky130_fd_pr__nfet_01v8 d g s b
msky130_fd_pr__nfet_01v8 d g s b standin_nmos w=10u l=1u
.model standin_nmos nmos level=1 vto=0.5 kp=200u
.ends sky130_fd_pr__nfet_01v8

* Third stage under vdd, flipping every four input periods between q2's flips
.subckt standin_div2c vdd vss outp outn
vmp vdd mp pulse(0 {cm_on} {2.65/fin} {0.05/fin} {0.05/fin} {4/fin - 0.05/fin} {8/fin})
vmn vdd mn pulse({cm_on} 0 {2.65/fin} {0.05/fin} {0.05/fin} {4/fin - 0.05/fin} {8/fin})
vsp vdd outp pulse(0 {cs_on} {4.65/fin} {0.05/fin} {0.05/fin} {4/fin - 0.05/fin} {8/fin})
vsn vdd outn pulse({cs_on} 0 {4.65/fin} {0.05/fin} {0.05/fin} {4/fin - 0.05/fin} {8/fin})
vmtail mtail vss pulse({cm_tail_track} {cm_tail_hold} {1.7/fin} 1p 1p {2/fin} {4/fin})
vstail stail vss pulse({cs_tail_track} {cs_tail_hold} {1.7/fin} 1p 1p {2/fin} {4/fin})
.ends standin_div2c

* Select with div8 low: three decided latches, tails moving with q3
.subckt standin_select vdd vss selp seln
vlp vdd lp pulse(0 {l_on} {2.65/fin} {0.05/fin} {0.05/fin} {l_period/(2*fin) - 0.05/fin} {l_period/fin})
vln vdd ln pulse({l_on} 0 {2.65/fin} {0.05/fin} {0.05/fin} {l_period/(2*fin) - 0.05/fin} {l_period/fin})
vmp vdd mp {m_on}
rmn vdd mn 1k
vsp vdd selp {s_on}
rsn vdd seln 1k
vltail ltail vss pulse({l_tail_track} {l_tail_hold} {1.7/fin} 1p 1p {4/fin} {8/fin})
vmtail mtail vss pulse({m_tail_track} {m_tail_hold} {1.7/fin} 1p 1p {4/fin} {8/fin})
vstail stail vss pulse({s_tail_track} {s_tail_hold} {1.7/fin} 1p 1p {4/fin} {8/fin})
.ends standin_select

* Mux passing q2, flipping just after it
.subckt standin_mux vdd vss outp outn
vop vdd outp pulse({x_off} {x_on} {1.7/fin} {b_edge/fin} {b_edge/fin} {2/fin - b_edge/fin} {4/fin})
von vdd outn pulse({x_on} {x_off} {1.7/fin} {b_edge/fin} {b_edge/fin} {2/fin - b_edge/fin} {4/fin})
vmtail mtail vss {x_tail}
.ends standin_mux
