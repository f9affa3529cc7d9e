Stage bench

* Circuit
.include ../cells/isspra_inbuf.spice
.include ../cells/isspra_div2a.spice
.include ../cells/isspra_div2b.spice
.include ../cells/isspra_bias.spice

* Defaults for a run by hand
.param vdd=1.8 fin=2e9 vin=0.2
.param tsettle=20n cycles=100
.csparam fin={fin} tsettle={tsettle} cycles={cycles} tstep={0.01/fin} tmax={0.05/fin}
.csparam tstop={tsettle + (cycles + 2)*2/fin}

* Sources
vsup vdd 0 {vdd}
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Bias and input buffer
xbias vdd 0 iref rep rep vbn isspra_bias
xinbuf vdd 0 inp inn vbn ck1p ck1n isspra_inbuf

* Device under test, loaded by the second stage
xdut vdd 0 vbn ck1p ck1n ck2p ck2n isspra_div2a
xload vdd 0 vbn ck2p ck2n q2p q2n isspra_div2b

.control
save v(ck2p) v(ck2n)
tran $&tstep $&tstop 0 $&tmax
let out = v(ck2p) - v(ck2n)

* Count correct cycles of the differential output
let t0 = -1
meas tran t0 when out=0 rise=1 td=tsettle
let correct = 0
let k = 1
while t0 > 0 and k <= cycles
  let tedge = -1
  meas tran tedge when out=0 rise=$&k td=t0+0.1/fin
  if tedge < 0
    break
  end
  if abs(tedge - t0 - 2*k/fin) < 0.5/fin
    let correct = correct + 1
  end
  let k = k + 1
end
if t0 > 0
  echo "cycles = $&correct"
end
.endc
.end
