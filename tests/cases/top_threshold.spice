* Divide-by-4 stand-in that divides only above a set source amplitude
.param threshold=0.0525
.subckt isspra_top vdd vss inp inn iref div8 out
vout out dead pulse(0 {vdd} {1.3/fin} 20p 20p {2/fin-20p} {4/fin})
vdead dead vss {vin < threshold ? -vdd : 0}
eclkp ck1p vss inp vss 5
eclkn ck1n vss inn vss 5
rclkp ck1p vss 1k
rclkn ck1n vss 1k
* Pin terminations
rtermiref iref vss 1k
.ends isspra_top
