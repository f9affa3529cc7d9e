Swing bench

* Circuit
.include ../cells/isspra_bias.spice
.include ../cells/isspra_div2a.spice
.include ../cells/isspra_div2b.spice

* Defaults for a run by hand
.param vdd=1.8
.param tramp=1u tread=3u
.csparam tread={tread}

* Supply and reference, ramped together
vsup vdd 0 pwl(0 0 {tramp} {vdd})
iiref iref 0 pwl(0 0 {tramp} 50u)

* Static clocks, high at the running level and low at ground so that each tail is wholly steered
vckap ckap 0 pwl(0 0 {tramp} {vdd-0.4})
vckan ckan 0 0
vckbp ckbp 0 pwl(0 0 {tramp} {vdd-0.2})
vckbn ckbn 0 0

* Device under test
xbias vdd 0 iref rep rep vbn isspra_bias
xa vdd 0 vbn ckap ckan qap qan isspra_div2a
xb vdd 0 vbn ckbp ckbn qbp qbn isspra_div2b

* Kick each slave so that it leaves the symmetric point
.ic v(qap)=0.1 v(qan)=0 v(qbp)=0.1 v(qbn)=0

.control
save v(vdd) v(iref) v(xa.top) v(xa.mp) v(xa.mn) v(qap) v(qan) v(xb.mp) v(xb.mn) v(qbp) v(qbn)
tran 1n $&tread uic

* Read each latch's outputs and the top of its loads at the end
let last = length(time) - 1
let plus = vector(4)
let minus = vector(4)
let top = vector(4)
let plus[0] = v(xa.mp)[last]
let minus[0] = v(xa.mn)[last]
let top[0] = v(xa.top)[last]
let plus[1] = v(qap)[last]
let minus[1] = v(qan)[last]
let top[1] = v(xa.top)[last]
let plus[2] = v(xb.mp)[last]
let minus[2] = v(xb.mn)[last]
let top[2] = v(vdd)[last]
let plus[3] = v(qbp)[last]
let minus[3] = v(qbn)[last]
let top[3] = v(vdd)[last]

* Print a latch's swing only when its high side carries under 5% of the tail
let i = 0
while i < 4
  let high = max(plus[i], minus[i])
  let low = min(plus[i], minus[i])
  let ceiling = top[i]
  let swing_mv = (high - low)*1e3
  if ceiling - high < 0.05*(ceiling - low)
    echo "swing_mv = $&swing_mv"
  else
    echo "latch $&i not decided: outputs $&high V and $&low V under $&ceiling V"
  end
  let i = i + 1
end

* Reference drop beside it
let target_mv = (v(vdd)[last] - v(iref)[last])*1e3
echo "target_mv = $&target_mv"
.endc
.end
