Sensitivity bench

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=2e9 vin=0.4
.param tsettle=5n cycles=16
.csparam fin={fin} vth={vdd/2} tsettle={tsettle} cycles={cycles} tstep={0.02/fin} tmax={0.05/fin}
.csparam tstop={tsettle + (cycles + 2)*4/fin}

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
save v(out) v(xdut.ck1p) v(xdut.ck1n)

* Bisect the source amplitude, first between the floor and a narrow top
* The narrow top is six times the worst figure of the sign-off run of 2026-12-21 (11.3 mVpp, schematic
* with div2a extracted), so 5 steps normally reach the resolution. When no step passes, the narrow top
* itself is tried, and if that fails too, the ceiling and then the wide bracket.
let floor = 0.002
let top = 0.066
let ceiling = 0.4
let resolution = 0.002
let low = floor
let high = top
let amplitude = (low + high)/2
let found = 0
let clock_swing = 0
let searching = 1
while searching
  alterparam vin = $&amplitude
  reset
  tran $&tstep $&tstop 0 $&tmax

  * Count correct cycles after the settle time
  let t0 = -1
  meas tran t0 when v(out)=vth rise=1 td=tsettle
  let correct = 0
  let k = 1
  while t0 > 0 and k <= cycles
    let tedge = -1
    meas tran tedge when v(out)=vth rise=$&k td=t0+0.1/fin
    if tedge < 0
      break
    end
    if abs(tedge - t0 - 4*k/fin) < 0.5/fin
      let correct = correct + 1
    end
    let k = k + 1
  end

  * Keep the passing amplitude and its clock swing at div2a
  let passed = correct = cycles
  if passed
    let high = amplitude
    let found = 1
    let clock = v(xdut.ck1p) - v(xdut.ck1n)
    meas tran clock_pp pp clock from=t0
    let clock_swing = clock_pp
  else
    let low = amplitude
  end
  echo "step: vin $&amplitude V, $&correct of $&cycles cycles"

  * Halve the bracket, or try its untested top, or widen it to the ceiling
  * The narrow bracket halves onto the resolution exactly, which rounding must not count as wider.
  if high - low > 1.01*resolution
    let amplitude = (low + high)/2
  else
    if found
      let searching = 0
    else
      if low < high
        let amplitude = high
      else
        if high < ceiling
          let high = ceiling
          let amplitude = ceiling
        else
          let searching = 0
        end
      end
    end
  end
end

if found
  let vin_min_mvpp = high*1e3
  let clk_mvpp = clock_swing*1e3
  echo "vin_min_mvpp = $&vin_min_mvpp"
  echo "clk_mvpp = $&clk_mvpp"
end
.endc
.end
