Model bench, whole circuit

* Circuit
.include header.spice
.include cells.spice
.include top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=2e9 vin=0.2
.param tsettle=5n cycles=16 flow=2e9 fhigh=8e9
.csparam vth={vdd/2} tsettle={tsettle} cycles={cycles} flow={flow} fhigh={fhigh}

* Sources
vsup vdd 0 {vdd}
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Device under test
xdut vdd 0 inp inn iref 0 out isspra_top
cload out 0 50f

.control
save v(out)

* Highest input frequency that divides at 200 mVpp, bisected between flow and fhigh
alterparam vin = 0.2
let low = flow
let high = fhigh
let ftrial = (low + high)/2
while high - low > 5e7
  alterparam fin = $&ftrial
  reset
  let period = 1/ftrial
  let tstop = tsettle + (cycles + 2)*4*period
  let step = 0.01*period
  tran $&step $&tstop

  * Count correct cycles after the settle time
  let t0 = -1
  meas tran t0 when v(out)=vth rise=1 td=tsettle
  let correct = 0
  let k = 1
  while t0 > 0 and k <= cycles
    let tedge = -1
    meas tran tedge when v(out)=vth rise=$&k td=t0+0.1*period
    if tedge < 0
      break
    end
    if abs(tedge - t0 - 4*k*period) < 0.5*period
      let correct = correct + 1
    end
    let k = k + 1
  end
  echo "point whole fin=$&ftrial vin=0.2 correct=$&correct cycles=$&cycles"

  if correct = cycles
    let low = ftrial
  else
    let high = ftrial
  end
  let ftrial = (low + high)/2
end
echo "done"
.endc
.end
