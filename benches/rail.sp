Quiet rail bench

* Circuit
.include ../cells/isspra_bias.spice
.include ../cells/isspra_rail.spice
.include ../cells/isspra_d2s.spice

* Defaults for a run by hand
.param vdd=1.8 ftone=10e6 vtone=0.02
.param fclock=125e6 vclock=0.4
.param tsettle=100n step_max=20p
.param vddq_min=1.0 headroom_min=0.15 drift_max_mv=5

* Method
* A transient from the operating point, not AC: the converter draws its current from vddq in pulses
* at its 125 MHz input rate, and its input's common mode rides on vdd as the mux's outputs do. Running,
* it takes a share of the tone that partly cancels vddq's own at 10 and 50 MHz. AC at a static
* operating point, with the converter resting at one state, read 0.26 to 1.41 mVpp at 50 MHz over the
* corners against 0.59 to 1.06 mVpp running (development runs). The tone starts at t = 0 against a
* gate filter charged to the DC level, and the filter's decay (a time constant of about 3 us) is slow
* against the window, so the fit takes it out with an offset, a ramp and a parabola beside the tone's
* sine and cosine.

* Run length
* The window holds a whole number of tone periods and at least 400 ns, which is also a whole number
* of the converter's 8 ns periods at 1, 10 and 50 MHz. It is sampled every 125 ps or less, an
* integer fraction of both periods, so the converter's ripple and its harmonics alias onto multiples
* of 125 MHz and stay orthogonal to the tone.
.csparam ftone={ftone} vtone={vtone} tsettle={tsettle} step_max={step_max}
.csparam vddq_min={vddq_min} headroom_min={headroom_min} drift_max_mv={drift_max_mv}

* Sources
vsup vdd 0 sin({vdd} {vtone/2} {ftone})
iiref iref 0 50u

* Converter input at 125 MHz, a CML pair hanging from vdd as the mux's outputs do
vclkp clkp vdd pulse(0 {-vclock} 0 100p 100p {0.5/fclock-100p} {1/fclock})
rclkp clkp inp 50
vclkn clkn vdd pulse({-vclock} 0 0 100p 100p {0.5/fclock-100p} {1/fclock})
rclkn clkn inn 50

* Device under test
* The replica loop is closed as in isspra_top.
xbias vdd 0 iref rep rep vbn isspra_bias
xrail vdd 0 vbn vddq isspra_rail

* Load: the converter on vddq
xd2s vdd 0 vddq vbn inp inn out isspra_d2s
cload out 0 50f

.control
set num_threads=1
save v(vdd) v(vddq)

* Window of whole tone periods, sampled evenly
let periods = ceil(400n*ftone - 1e-6)
if periods lt 1
  let periods = 1
end
let window = periods/ftone
let samples = ceil(window/125p - 1e-6)
let tstep = window/samples
let tstop = tsettle + window
echo "rail: transient to $&tstop s, tone of $&vtone V pp at $&ftone Hz"
tran $&tstep $&tstop $&tsettle $&step_max
linearize v(vdd) v(vddq)

* Drop the last sample, which repeats the first one period on
let count = length(v(vddq)) - 1
let supply = v(vdd)[0,count-1]
let rail = v(vddq)[0,count-1]
let times = time[0,count-1]

* Offset, ramp and parabola, orthogonal on the even grid
let ramp = (2*vector(count) - (count - 1))/(count - 1)
let parabola = ramp*ramp - mean(ramp*ramp)

* The tone's sine and cosine with their offset, ramp and parabola taken out
let omega = 2*pi*ftone
let sine_raw = sin(omega*times)
let cosine_raw = cos(omega*times)
let sine = sine_raw - mean(sine_raw) - ramp*mean(sine_raw*ramp)/mean(ramp*ramp) - parabola*mean(sine_raw*parabola)/mean(parabola*parabola)
let cosine = cosine_raw - mean(cosine_raw) - ramp*mean(cosine_raw*ramp)/mean(ramp*ramp) - parabola*mean(cosine_raw*parabola)/mean(parabola*parabola)
let gss = mean(sine*sine)
let gcc = mean(cosine*cosine)
let gsc = mean(sine*cosine)
let det = gss*gcc - gsc*gsc

* Tone of each signal, peak to peak, and its drift end to end once the tone is taken out
foreach signal supply rail
  let in_phase = mean($signal*sine)
  let quadrature = mean($signal*cosine)
  let a = (in_phase*gcc - quadrature*gsc)/det
  let b = (quadrature*gss - in_phase*gsc)/det
  let tone_$signal = 2000*sqrt(a*a + b*b)
  let level_$signal = mean($signal)
  let untoned = $signal - a*sine_raw - b*cosine_raw
  let drift_$signal = 2000*mean(untoned*ramp)/mean(ramp*ramp)
end

* Refuse a rail that is not where a working follower puts it
* The follower holds vddq a native device's Vgs under vdd: over the converter's least supply, and at
* least 0.15 V under vdd, which a follower in triode at 125 C does not leave (0.09 V for the W = 40,
* L = 0.5 device with its gate at vdd at ss_hot). A dead rail, a rail shorted to vdd, one still
* settling or a fit that misreads the supply's own tone gives no figure.
let valid = 1
let headroom = level_supply - level_rail
if level_rail lt vddq_min
  echo "rail: vddq at $&level_rail V, under $&vddq_min V, not a working rail"
  let valid = 0
end
if headroom lt headroom_min
  echo "rail: vddq at $&level_rail V, only $&headroom V under vdd, not a working rail"
  let valid = 0
end
if abs(drift_rail) gt drift_max_mv
  echo "rail: vddq drifts by $&drift_rail mV over the window, not settled"
  let valid = 0
end
if abs(tone_supply/(1000*vtone) - 1) gt 0.01
  echo "rail: the supply's tone reads $&tone_supply mV pp, the fit is wrong"
  let valid = 0
end

if valid
  let vddq_tone_mvpp = tone_rail
  let vddq_v = level_rail
  let vdd_tone_mvpp = tone_supply
  let rejection_db = 20*log10(tone_supply/tone_rail)
  let vddq_drift_mv = drift_rail
  echo "vddq_tone_mvpp = $&vddq_tone_mvpp"
  echo "vddq_v = $&vddq_v"
  echo "rejection_db = $&rejection_db"
  echo "vdd_tone_mvpp = $&vdd_tone_mvpp"
  echo "vddq_drift_mv = $&vddq_drift_mv"
end
.endc

.end
