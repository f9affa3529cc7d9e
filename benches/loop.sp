Replica bias loop stability

* Circuit
.include ../cells/isspra_inbuf.spice
.include ../cells/isspra_div2a.spice
.include ../cells/isspra_div2b.spice
.include ../cells/isspra_select.spice
.include ../cells/isspra_mux.spice
.include ../cells/isspra_d2s.spice
.include ../cells/isspra_rail.spice
.include ../cells/isspra_bias.spice

* Defaults for a run by hand
.param vdd=1.8 fin=2e9 vin=0.2

* Sources
vsup vdd 0 {vdd}
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Device under test, wired as isspra_top with the loop opened at fb
xinbuf vdd 0 inp inn vbn ck1p ck1n isspra_inbuf
xdiv2a vdd 0 vbn ck1p ck1n ck2p ck2n isspra_div2a
xdiv2b vdd 0 vbn ck2p ck2n q2p q2n isspra_div2b
xmux vdd 0 vbn q2p q2n q3p q3n selp seln qp qn isspra_mux
xrail vdd 0 vbn vddq isspra_rail
xd2s vdd 0 vddq vbn qp qn out isspra_d2s
xdiv2c vdd 0 vbn q2p q2n q3p q3n isspra_div2b
xselect vdd 0 vbn 0 q3p q3n selp seln isspra_select
xbias vdd 0 iref fb rep vbn isspra_bias
cload out 0 50f

* Loop break, closed at DC and open at every AC frequency
lbreak rep fb 1G
cbreak fb inject 1
vinject inject 0 dc 0 ac 1

* Measures
.control
set num_threads=1
save v(vdd) v(rep) v(fb) v(vbn) v(iref)

* Report the operating point
echo "loop: operating point"
op
let swing_mv = 1000*(v(vdd) - v(rep))
let vbn_v = v(vbn)
echo "loop: vbn $&vbn_v V, replica swing $&swing_mv mV"

* Sweep the loop gain
echo "loop: AC sweep from 10 Hz to 1 GHz"
ac dec 40 10 1g
let gain = -v(rep)/v(fb)
let gain_mag = mag(gain)
let gain_phase = 180/pi*cph(gain)

* Find the crossover, leaving every figure out when there is none
let ugf = -1
let phase_ugf = 0
let gain_dc = 0
meas ac ugf when gain_mag=1 fall=1
meas ac phase_ugf find gain_phase at=ugf
meas ac gain_dc find gain_mag at=10
* Refuse a loop whose low-frequency gain has the wrong sign
if real(gain[0]) <= 0
  let ugf = -1
  echo "loop gain is positive feedback at low frequency"
end
if ugf > 0
  let phase_margin_deg = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  let dc_gain_db = 20*log10(gain_dc)
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "dc_gain_db = $&dc_gain_db"
else
  echo "loop gain never crosses unity, no phase margin"
end
.endc

.end
