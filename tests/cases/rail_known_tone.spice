* Rail stand-in: vddq sits at a set level and follows a set fraction of vdd's excursion, through an
* optional low-pass, with an optional decaying drift and an optional ripple at another frequency
.param rail_level=1.3 rail_pass=0.1 rail_corner=1e12 rail_drift=0 rail_tau=3u rail_ripple=0 rail_fripple=125e6
.subckt isspra_rail vdd vss vbn vddq
bfollow follow vss v = {rail_pass}*(v(vdd, vss) - {vdd})
rcorner follow corner 1k
ccorner corner vss {1/(6.283185307179586*1k*rail_corner)}
bvddq vddq vss v = {rail_level} + v(corner, vss) + {rail_drift}*exp(-time/{rail_tau}) + {rail_ripple}*sin(6.283185307179586*{rail_fripple}*time)
rvbn vbn vss 1meg
.ends isspra_rail

* Bias stand-in: vbn at a fixed level
.subckt isspra_bias vdd vss iref fb rep vbn
vvbn vbn vss 0.8
rrep rep vss 10k
rtermiref iref vss 1k
.ends isspra_bias

* Converter stand-in: 0.2 mA and 100 fF on vddq
.subckt isspra_d2s vdd vss vddq vbn inp inn out
iload vddq vss 0.2m
cload vddq vss 100f
rout out vss 1k
rterminp inp vss 1k
rterminn inn vss 1k
.ends isspra_d2s
