Model bench, divider chain

* Circuit
.include header.spice
.include cells.spice

* Defaults for a run by hand
.param vdd=1.8 fin=2e9 emf=0.2 cm=1.22 dvdd=0 tstep=1 kick=0
.csparam fin={fin} tsettle=2n pull_in=5n cycles=8 vth={vdd/2}

* Sources
* The clock comes from a sine at the buffer's output common mode (cm) behind the buffer's own
* load, one res_high_po unit beside three in series on each side. emf is differential pp.
vsup vdd 0 pwl(0 {vdd} {tstep} {vdd} {tstep + 100p} {vdd + dvdd})
vsp sp 0 sin({cm} {emf/4} {fin})
vsn sn 0 sin({cm} {-emf/4} {fin})
xrsp1 sp ck1p 0 sky130_fd_pr__res_high_po w=1.41 l=1.25
xrsp2 sp rsp2 0 sky130_fd_pr__res_high_po w=1.41 l=1.25
xrsp3 rsp2 rsp3 0 sky130_fd_pr__res_high_po w=1.41 l=1.25
xrsp4 rsp3 ck1p 0 sky130_fd_pr__res_high_po w=1.41 l=1.25
xrsn1 sn ck1n 0 sky130_fd_pr__res_high_po w=1.41 l=1.25
xrsn2 sn rsn2 0 sky130_fd_pr__res_high_po w=1.41 l=1.25
xrsn3 rsn2 rsn3 0 sky130_fd_pr__res_high_po w=1.41 l=1.25
xrsn4 rsn3 ck1n 0 sky130_fd_pr__res_high_po w=1.41 l=1.25
iiref iref 0 50u
* A short current into ck2p starts div2a's own oscillation, which a matched latch would otherwise
* never leave. It stays at zero in every other run.
ikick 0 ck2p pulse(0 {kick} 0 10p 10p 50p)

* Device under test, loaded by the rest of the chain
xbias vdd 0 iref rep rep vbn isspra_bias
xdiv2a vdd 0 vbn ck1p ck1n ck2p ck2n isspra_div2a
xdiv2b vdd 0 vbn ck2p ck2n q2p q2n isspra_div2b
xrail vdd 0 vbn vddq isspra_rail
xd2s vdd 0 vddq vbn q2p q2n out isspra_d2s
cload out 0 50f

.control
save v(ck1p) v(ck1n) v(ck2p) v(ck2n) v(q2p) v(q2n) v(out) i(vsup)
let pi = 3.14159265358979
* Vectors made before the first analysis live in the constant plot, where every later run sees them.
let ftrial = 0
let period = 0
let fself = 0
let spread = 0

* Least clock swing at 2.0 GHz, bisected on a log scale from 4 mV to 1.6 V. This bisection and the one
* at 1.0 GHz stop at 3%, because the model's floor at the self-oscillation is the small difference of
* the squares of their swings.
let low = 0.004
let high = 1.6
let amplitude = high
let bracketed = 0
while high/low > 1.03
  alterparam emf = $&amplitude
  alterparam fin = 2e9
  reset
  let period = 1/2e9
  let tstop = tsettle + (2*cycles + 2)*period
  let step = 0.01*period
  tran $&step $&tstop
  let divided = v(ck2p) - v(ck2n)
  let t0 = -1
  meas tran t0 when divided=0 rise=1 td=tsettle
  let correct = 0
  let k = 1
  while t0 > 0 and k <= cycles
    let tedge = -1
    meas tran tedge when divided=0 rise=$&k td=t0+0.1*period
    if tedge < 0
      break
    end
    if abs(tedge - t0 - 2*k*period) < 0.5*period
      let correct = correct + 1
    end
    let k = k + 1
  end
  let clock = v(ck1p) - v(ck1n)
  let wave_sin = clock*sin(2*pi*time/period)
  let wave_cos = clock*cos(2*pi*time/period)
  let tend = tsettle + 2*cycles*period
  meas tran sin_part integ wave_sin from=tsettle to=tend
  meas tran cos_part integ wave_cos from=tsettle to=tend
  let swing = 4*sqrt(sin_part^2 + cos_part^2)/(tend - tsettle)
  meas tran current avg i(vsup) from=tsettle to=tend
  echo "point clock fin=2e9 emf=$&amplitude correct=$&correct cycles=$&cycles swing=$&swing idd=$&current"
  if correct = cycles
    let high = amplitude
    let bracketed = 1
  else
    let low = amplitude
  end
  if bracketed = 0
    break
  end
  let amplitude = sqrt(low*high)
end

* Highest frequency that divides at fixed source swings, bisected from 2 to 8 GHz
foreach level 0.4 0.8 1.6
  let low = 2e9
  let high = 8e9
  let ftrial = 5e9
  while high - low > 1e8
    alterparam emf = $level
    alterparam fin = $&ftrial
    reset
    let period = 1/ftrial
    let tstop = tsettle + (2*cycles + 2)*period
    let step = 0.01*period
    tran $&step $&tstop
    let divided = v(ck2p) - v(ck2n)
    let t0 = -1
    meas tran t0 when divided=0 rise=1 td=tsettle
    let correct = 0
    let k = 1
    while t0 > 0 and k <= cycles
      let tedge = -1
      meas tran tedge when divided=0 rise=$&k td=t0+0.1*period
      if tedge < 0
        break
      end
      if abs(tedge - t0 - 2*k*period) < 0.5*period
        let correct = correct + 1
      end
      let k = k + 1
    end
    let clock = v(ck1p) - v(ck1n)
    let wave_sin = clock*sin(2*pi*time/period)
    let wave_cos = clock*cos(2*pi*time/period)
    let tend = tsettle + 2*cycles*period
    meas tran sin_part integ wave_sin from=tsettle to=tend
    meas tran cos_part integ wave_cos from=tsettle to=tend
    let swing = 4*sqrt(sin_part^2 + cos_part^2)/(tend - tsettle)
    meas tran current avg i(vsup) from=tsettle to=tend
    echo "point speed fin=$&ftrial emf=$level correct=$&correct cycles=$&cycles swing=$&swing idd=$&current"
    if correct = cycles
      let low = ftrial
    else
      let high = ftrial
    end
    let ftrial = (low + high)/2
  end
end

* div2a's own oscillation with no clock, referred to the input
alterparam emf = 0
alterparam kick = 100u
reset
tran 5p 12n
let divided = v(ck2p) - v(ck2n)
meas tran tfirst when divided=0 rise=1 td=4n
meas tran tlast when divided=0 rise=6 td=4n
let fself = 2*5/(tlast - tfirst)
echo "point self fself=$&fself"
alterparam kick = 0

* Least clock swing at 1.0 GHz and a quarter above the self-oscillation, bisected on a log scale
* from 20 mV to 1.28 V. Near the self-oscillation div2a pulls in slowly, so these runs wait 5 ns before
* counting, as the sensitivity bench does.
foreach target 1e9 0
  let ftrial = $target
  let spread = 1.03
  if ftrial = 0
    let ftrial = 1.25*fself
    let spread = 1.1
  end
  let low = 0.02
  let high = 1.28
  let amplitude = 0.16
  while high/low > spread
    alterparam emf = $&amplitude
    alterparam fin = $&ftrial
    reset
    let period = 1/ftrial
    let tstop = pull_in + (2*cycles + 2)*period
    let step = 0.01*period
    tran $&step $&tstop
    let divided = v(ck2p) - v(ck2n)
    let t0 = -1
    meas tran t0 when divided=0 rise=1 td=pull_in
    let correct = 0
    let k = 1
    while t0 > 0 and k <= cycles
      let tedge = -1
      meas tran tedge when divided=0 rise=$&k td=t0+0.1*period
      if tedge < 0
        break
      end
      if abs(tedge - t0 - 2*k*period) < 0.5*period
        let correct = correct + 1
      end
      let k = k + 1
    end
    let clock = v(ck1p) - v(ck1n)
    let wave_sin = clock*sin(2*pi*time/period)
    let wave_cos = clock*cos(2*pi*time/period)
    let tend = pull_in + 2*cycles*period
    meas tran sin_part integ wave_sin from=pull_in to=tend
    meas tran cos_part integ wave_cos from=pull_in to=tend
    let swing = 4*sqrt(sin_part^2 + cos_part^2)/(tend - pull_in)
    echo "point clock fin=$&ftrial emf=$&amplitude correct=$&correct cycles=$&cycles swing=$&swing"
    if correct = cycles
      let high = amplitude
    else
      let low = amplitude
    end
    let amplitude = sqrt(low*high)
  end
end

* Delays at 2.0 GHz, about the buffer's swing at 200 mVpp, around a supply step of 50 mV at 12 ns
alterparam emf = 1.0
alterparam fin = 2e9
alterparam dvdd = 0.05
alterparam tstep = 12n
reset
tran 5p 22n
meas tran current avg i(vsup) from=4n to=12n
echo "point chain_step fin=2e9 emf=1.0 dvdd=0.05 tstep=12e-9 idd=$&current"
set wr_singlescale
set wr_vecnames
let clock = v(ck1p) - v(ck1n)
let divided = v(ck2p) - v(ck2n)
let quarter = v(q2p) - v(q2n)
let output = v(out) - vth
wrdata chain_step.txt clock divided quarter output
echo "done"
.endc
.end
