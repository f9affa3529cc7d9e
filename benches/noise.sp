Noise bench

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=2e9 vin=0.2
.param tsettle=20n
.csparam fin={fin} tsettle={tsettle} tstep={0.01/fin}
.csparam tstop={tsettle + 3*4/fin}

* Sources
vsup vdd 0 {vdd}
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Running circuit, for the edge slopes
xdut vdd 0 inp inn iref 0 out isspra_top
cload out 0 50f

* Static copies, each stage held where its output crosses and loaded by its next stage
* The clock and data levels are placeholders here. The control block sets them to the levels of the
* running circuit before the noise analyses.
iirefs irefs 0 50u
xbias_s vdd 0 irefs reps reps vbns isspra_bias

* Buffer, loaded by a first stage
vbufp bufp 0 dc 0 ac 1
vbufn bufn 0 dc 0
xbuf_s vdd 0 bufp bufn vbns ck1ps ck1ns isspra_inbuf
xbufload_s vdd 0 vbns ck1ps ck1ns loadap loadan isspra_div2a

* First stage, master tracking
vcka_p ckap 0 {vdd-0.4}
vcka_n ckan 0 {vdd-0.8}
vqa_p qap 0 dc {vdd-0.4} ac 1
vqa_n qan 0 {vdd-0.4}
xdiv2a_s vdd 0 vbns ckap ckan qap qan isspra_div2a

* Second stage, master tracking
vckb_p ckbp 0 {vdd-0.2}
vckb_n ckbn 0 {vdd-0.6}
vqb_p qbp 0 dc {vdd-0.2} ac 1
vqb_n qbn 0 {vdd-0.2}
xdiv2b_s vdd 0 vbns ckbp ckbn qbp qbn isspra_div2b

* Converter on its rail, with the output load
vd2s_p d2sp 0 dc {vdd-0.2} ac 1
vd2s_n d2sn 0 {vdd-0.2}
xrail_s vdd 0 vbns vddqs isspra_rail
xd2s_s vdd 0 vddqs vbns d2sp d2sn outs isspra_d2s
cloads outs 0 50f

* The same converter on a noiseless rail, for the rail's share
* The control block sets vquiet to the rail's operating level.
vquiet vddquiet 0 {vdd-0.4}
xd2s_q vdd 0 vddquiet vbns d2sp d2sn outq isspra_d2s
cloadq outq 0 50f

.control
* Run the whole circuit once
* Every vector is kept, because a save list would leave the noise analyses below with no data.
tran $&tstep $&tstop
let tfrom = tstop - 4/fin

* Read the levels of operation over the last output period
meas tran ck1_high max v(xdut.ck1p) from=$&tfrom to=$&tstop
meas tran ck1_low min v(xdut.ck1p) from=$&tfrom to=$&tstop
meas tran ck2_high max v(xdut.ck2p) from=$&tfrom to=$&tstop
meas tran ck2_low min v(xdut.ck2p) from=$&tfrom to=$&tstop
meas tran q2_high max v(xdut.q2p) from=$&tfrom to=$&tstop
meas tran q2_low min v(xdut.q2p) from=$&tfrom to=$&tstop
let ck2_mid = (ck2_high + ck2_low)/2
let q2_mid = (q2_high + q2_low)/2
echo "noise: first-stage clock $&ck1_low to $&ck1_high V, second-stage clock $&ck2_low to $&ck2_high V"

* Measure the edge slopes
let buffer = v(xdut.ck1p) - v(xdut.ck1n)
let first = v(xdut.xdiv2a.mp) - v(xdut.xdiv2a.mn)
let second = v(xdut.xdiv2b.mp) - v(xdut.xdiv2b.mn)
let converter = v(xdut.xd2s.an)
let rate = deriv(buffer)
let edge = 0
meas tran edge find rate when buffer=0 rise=1 td=tsettle
set slope0 = "$&edge"
let rate = deriv(first)
let edge = 0
meas tran edge find rate when first=0 rise=1 td=tsettle
set slope1 = "$&edge"
let rate = deriv(second)
let edge = 0
meas tran edge find rate when second=0 rise=1 td=tsettle
set slope2 = "$&edge"
let converter_mean = 0
meas tran converter_mean avg v(xdut.xd2s.an) from=$&tfrom to=$&tstop
let rate = deriv(converter)
let edge = 0
meas tran edge find rate when converter=$&converter_mean rise=1 td=tsettle
set slope3 = "$&edge"

* Hold the static copies at those levels
alter vcka_p dc = $&ck1_high
alter vcka_n dc = $&ck1_low
alter vqa_p dc = $&ck2_mid
alter vqa_n dc = $&ck2_mid
alter vckb_p dc = $&ck2_high
alter vckb_n dc = $&ck2_low
alter vqb_p dc = $&q2_mid
alter vqb_n dc = $&q2_mid
alter vd2s_p dc = $&q2_mid
alter vd2s_n dc = $&q2_mid
op
let rail_level = v(vddqs)
alter vquiet dc = $&rail_level
echo "noise: rail at $&rail_level V"

* Integrate each stage's output noise and read its density at 1 MHz
noise v(ck1ps, ck1ns) vbufp dec 10 1k 100g
let stage = onoise_total
set total0 = "$&stage"
noise v(ck1ps, ck1ns) vbufp lin 1 1meg 1meg
let stage = mean(onoise_spectrum)
set spot0 = "$&stage"

noise v(xdiv2a_s.mp, xdiv2a_s.mn) vqa_p dec 10 1k 100g
let stage = onoise_total
set total1 = "$&stage"
noise v(xdiv2a_s.mp, xdiv2a_s.mn) vqa_p lin 1 1meg 1meg
let stage = mean(onoise_spectrum)
set spot1 = "$&stage"

noise v(xdiv2b_s.mp, xdiv2b_s.mn) vqb_p dec 10 1k 100g
let stage = onoise_total
set total2 = "$&stage"
noise v(xdiv2b_s.mp, xdiv2b_s.mn) vqb_p lin 1 1meg 1meg
let stage = mean(onoise_spectrum)
set spot2 = "$&stage"

noise v(xd2s_s.an) vd2s_p dec 10 1k 100g
let stage = onoise_total
set total3 = "$&stage"
noise v(xd2s_s.an) vd2s_p lin 1 1meg 1meg
let stage = mean(onoise_spectrum)
set spot3 = "$&stage"

* Integrate the converter's noise again on the quiet rail
noise v(xd2s_q.an) vd2s_p dec 10 1k 100g
let stage = onoise_total
set quiet3 = "$&stage"

* Fold the white jitter of each output edge into half the output rate and add flicker
let slopes = vector(4)*0
let slopes[0] = abs($slope0)
let slopes[1] = abs($slope1)
let slopes[2] = abs($slope2)
let slopes[3] = abs($slope3)
let totals = vector(4)
let totals[0] = $total0
let totals[1] = $total1
let totals[2] = $total2
let totals[3] = $total3
let spots = vector(4)
let spots[0] = $spot0
let spots[1] = $spot1
let spots[2] = $spot2
let spots[3] = $spot3
if vecmin(slopes) > 0
  let fout = fin/4
  let jitter2 = 4*mean((totals/slopes)^2)
  let white = 4*pi^2*fout*jitter2
  let flicker = 0.5*(2*pi*fout)^2*4*mean((spots/slopes)^2)
  let pn_1mhz_dbc = 10*log10(white + flicker)
  let jitter_fs = sqrt(jitter2)*1e15
  echo "estimate from .noise of each stage at its crossing, not a periodic noise analysis"
  echo "pn_1mhz_dbc = $&pn_1mhz_dbc"
  echo "jitter_fs = $&jitter_fs"
  let quiet = $quiet3
  let rail_share_pct = 100*(totals[3]^2 - quiet^2)/totals[3]^2
  echo "rail_share_pct = $&rail_share_pct"
else
  echo "an edge slope was not found"
end
.endc
.end
