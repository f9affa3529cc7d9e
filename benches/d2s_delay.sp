Converter delay bench

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=0.5e9 vin=0.2 ratio=4
.param tsettle=150n edges=16
.csparam fin={fin} ratio={ratio} tsettle={tsettle} edges={edges} vhalf={vdd/2}
.csparam tstop={tsettle + (edges + 2)*ratio/fin} tstep={0.01/fin}

* Sources
vsup vdd 0 {vdd}
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Mode input through a kit inverter
vmode mode 0 {ratio == 8 ? 0 : vdd}
xmode mode 0 0 vdd vdd div8 sky130_fd_sc_hd__inv_1

* Device under test
xdut vdd 0 inp inn iref div8 out isspra_top
cload out 0 50f

* Kick the dividers
.ic v(xdut.ck2p)={vdd-0.35} v(xdut.ck2n)={vdd-0.45} v(xdut.q2p)={vdd-0.15} v(xdut.q2n)={vdd-0.25}

.control
set num_threads=1
save v(out) v(xdut.qp) v(xdut.qn) v(xdut.xd2s.an)
echo "d2s_delay: transient to $&tstop s"
tran $&tstep $&tstop

* Converter input and amplifier output
let input = v(xdut.qp) - v(xdut.qn)
let amplifier = v(xdut.xd2s.an)
let level = -1
meas tran level avg amplifier from=$&tsettle to=$&tstop
let period = ratio/fin

* Time each input crossing and the next crossings of the amplifier and out
* out follows the input's sign, the amplifier's output too, and the squaring inverter turns it over.
let rise_out = vector(edges)*0 - 1
let fall_out = vector(edges)*0 - 1
let rise_amp = vector(edges)*0 - 1
let fall_amp = vector(edges)*0 - 1
let valid = level gt 0
let tfrom = tsettle
let k = 0
while k < edges and valid
  let tin = -1
  let tout = -1
  let tamp = -1
  meas tran tin when input=0 rise=1 from=$&tfrom
  if tin lt 0
    let valid = 0
    break
  end
  meas tran tout when v(out)=vhalf rise=1 from=$&tin
  meas tran tamp when amplifier=$&level rise=1 from=$&tin
  let rise_out[k] = tout - tin
  let rise_amp[k] = tamp - tin
  if (tout lt tin) or (tamp lt tin)
    let valid = 0
  end

  let tin = -1
  let tout = -1
  let tamp = -1
  meas tran tin when input=0 fall=1 from=$&tfrom
  if tin lt 0
    let valid = 0
    break
  end
  meas tran tout when v(out)=vhalf fall=1 from=$&tin
  meas tran tamp when amplifier=$&level fall=1 from=$&tin
  let fall_out[k] = tout - tin
  let fall_amp[k] = tamp - tin
  if (tout lt tin) or (tamp lt tin)
    let valid = 0
  end
  let tfrom = tfrom + period
  let k = k + 1
end

* Refuse delays longer than a quarter period, where the pairing of edges fails
if valid
  let longest = vecmax(rise_out)
  if vecmax(fall_out) gt longest
    let longest = vecmax(fall_out)
  end
  if (longest gt period/4) or (vecmin(rise_out) le 0) or (vecmin(fall_out) le 0)
    let valid = 0
  end
end

if valid
  let rise_ps = 1e12*mean(rise_out)
  let fall_ps = 1e12*mean(fall_out)
  let amp_rise_ps = 1e12*mean(rise_amp)
  let amp_fall_ps = 1e12*mean(fall_amp)
  let worst_ps = rise_ps
  if fall_ps gt rise_ps
    let worst_ps = fall_ps
  end
  let amp_worst_ps = amp_rise_ps
  if amp_fall_ps gt amp_rise_ps
    let amp_worst_ps = amp_fall_ps
  end
  echo "d2s_rise_ps = $&rise_ps"
  echo "d2s_fall_ps = $&fall_ps"
  echo "d2s_delay_ps = $&worst_ps"

  * Refuse the amplifier's figure where its edges pair no better than out's would
  let amp_longest = vecmax(rise_amp)
  if vecmax(fall_amp) gt amp_longest
    let amp_longest = vecmax(fall_amp)
  end
  if (amp_longest gt period/4) or (vecmin(rise_amp) le 0) or (vecmin(fall_amp) le 0)
    echo "d2s_delay: the amplifier's edges do not pair with the input's within a quarter period"
  else
    echo "amp_delay_ps = $&amp_worst_ps"
  end
else
  echo "d2s_delay: fewer than $&edges paired input and output edges after $&tsettle s"
end
.endc

.end
