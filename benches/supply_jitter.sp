Supply jitter bench

* Circuit
* The PDK's standard cells of the CMOS reference come from the sign-off configuration's spice include.
* Their SPICE netlist has no junction areas, so the reference is not the characterised cell.
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=0.5e9 vin=0.2 ratio=4 vtone=0.02
.param ftone=0 ftone1=1e6 ftone2=10e6 ftone3=50e6
.param tsettle=200n step_fraction=0.01
.csparam fin={fin} ratio={ratio} vth={vdd/2} tsettle={tsettle} tstep={step_fraction/fin}
.csparam ftone={ftone} ftone1={ftone1} ftone2={ftone2} ftone3={ftone3}

* Prescaler supply and input
* A tone at ftone runs alone. With ftone = 0 the three tones run together.
vsup vdd tone2 sin({vdd} {vtone/2} {ftone > 0 ? ftone : ftone1})
vsuptone2 tone2 tone3 sin(0 {ftone > 0 ? 0 : vtone/2} {ftone2})
vsuptone3 tone3 0 sin(0 {ftone > 0 ? 0 : vtone/2} {ftone3})
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Prescaler
xdut vdd 0 inp inn iref div8 out isspra_top
cload out 0 50f

* Reference clock, squared on a clean supply
* A sine squared by two inverters gives the flip-flops a real edge. An ideal pulse of 30 ps into a
* clock pin stops ngspice with a time step too small at the slow corners.
vclean vddclock 0 {vdd}
vclock clocksine 0 sin({vdd/2} {vdd/2} {fin})
rclock clocksine clockin 50
xsquare1 clockin 0 0 vddclock vddclock clockbar sky130_fd_sc_hd__inv_1
xsquare2 clockbar 0 0 vddclock vddclock clockref sky130_fd_sc_hd__inv_2

* CMOS reference on its own supply with the same tones
vref vddref reftone2 sin({vdd} {vtone/2} {ftone > 0 ? ftone : ftone1})
vreftone2 reftone2 reftone3 sin(0 {ftone > 0 ? 0 : vtone/2} {ftone2})
vreftone3 reftone3 0 sin(0 {ftone > 0 ? 0 : vtone/2} {ftone3})
xflop1 clockref q1n 0 0 vddref vddref q1 q1n sky130_fd_sc_hd__dfxbp_1
xflop2 q1 q2n 0 0 vddref vddref q2 q2n sky130_fd_sc_hd__dfxbp_1
cloadref outref 0 50f

* Mode select through a kit inverter, as the user's logic drives div8
vmode mode 0 {ratio == 8 ? 0 : vdd}
xmode mode 0 0 vdd vdd div8 sky130_fd_sc_hd__inv_1

* Third flip-flop of the reference, switched in by ratio = 8
* The switches are resistors of 1 Ohm and 1 TOhm, because ngspice's .if upsets the PDK's parameters.
* Switched out, the flip-flop's clock is held low, so the divide-by-4 reference carries no extra load.
rclock3 q2 clock3 {ratio == 8 ? 1 : 1e12}
rhold3 clock3 0 {ratio == 8 ? 1e12 : 1}
xflop3 clock3 q3n 0 0 vddref vddref q3 q3n sky130_fd_sc_hd__dfxbp_1
rlast2 q2 last {ratio == 8 ? 1e12 : 1}
rlast3 q3 last {ratio == 8 ? 1 : 1e12}
xdriver last 0 0 vddref vddref outref sky130_fd_sc_hd__inv_4

* Kick the dividers
* The input is zero at the operating point, so both stages would otherwise start balanced and may stay so.
.ic v(xdut.ck2p)={vdd-0.35} v(xdut.ck2n)={vdd-0.45} v(xdut.q2p)={vdd-0.15} v(xdut.q2n)={vdd-0.25}

.control
* Check the mode
if (ratio ne 4) & (ratio ne 8)
  echo "supply_jitter: error: ratio $&ratio is neither 4 nor 8"
  quit 1
end

* Name each tone by its frequency in MHz
let tone_count = 3
let tones = vector(3)
let tones[0] = ftone1
let tones[1] = ftone2
let tones[2] = ftone3
if ftone > 0
  let tone_count = 1
  let tones = vector(3)*0 + ftone
end
let period = ratio/fin
let nyquist = 0.5/period
let t = 0
while t < tone_count
  let tone = tones[t]
  let tone_mhz = floor(tone/1e6 + 0.5)
  if (tone le 0) | (abs(tone - 1e6*tone_mhz) gt 1e-6*tone)
    echo "supply_jitter: error: a tone at $&tone Hz is not a whole number of MHz"
    quit 1
  end
  let t = t + 1
end

* Choose the window
* It is the shortest span of at least 400 ns that holds whole periods of the lowest tone and of
* the output. Every tone must then fit a whole number of its own periods into it.
let lowest = vecmin(tones)
let lowest_periods = ceil(400e-9*lowest - 1e-6)
if lowest_periods lt 1
  let lowest_periods = 1
end
let window = lowest_periods/lowest
let count = floor(window/period + 0.5)
while abs(count*period - window) gt 1e-6*window
  let lowest_periods = lowest_periods + 1
  let window = lowest_periods/lowest
  let count = floor(window/period + 0.5)
  if lowest_periods gt 16
    echo "supply_jitter: error: no window of up to 16 periods of $&lowest Hz is a whole number of output periods"
    quit 1
  end
end
let t = 0
while t < tone_count
  let tone = tones[t]
  let tone_periods = window*tone
  if abs(tone_periods - floor(tone_periods + 0.5)) gt 1e-6*tone_periods
    echo "supply_jitter: error: a window of $&window s is not a whole number of periods of $&tone Hz"
    quit 1
  end
  let t = t + 1
end

* List the frequencies that the fit carries
* Over a few tone periods a sine is not orthogonal to the drift term, so a harmonic or a product of
* two tones that the fit leaves out reads as drift. Without the second and third harmonics the
* reference's 1 MHz fit refused ss_cold for drift. Each tone and its second harmonic are fitted at
* their alias where they lie above the edges' Nyquist rate. The third harmonics and the tones' sums
* and differences are fitted only below it, because at 50 MHz the divide-by-4's edges sample five
* phases of the tone and its third harmonic aliases onto its second. The tones come first in the
* list and their second harmonics next.
let carried = vector(15)*0
let t = 0
while t < tone_count
  let carried[t] = tones[t]
  let carried[tone_count + t] = 2*tones[t]
  let t = t + 1
end
let frequencies = 2*tone_count
let t = 0
while t < tone_count
  if 3*tones[t] lt nyquist
    let carried[frequencies] = 3*tones[t]
    let frequencies = frequencies + 1
  end
  let u = t + 1
  while u < tone_count
    let sum = tones[t] + tones[u]
    let difference = abs(tones[t] - tones[u])
    if sum lt nyquist
      let carried[frequencies] = sum
      let frequencies = frequencies + 1
    end
    if difference lt nyquist
      let carried[frequencies] = difference
      let frequencies = frequencies + 1
    end
    let u = u + 1
  end
  let t = t + 1
end

* Refuse a fit whose terms fall together within the window
* Edges sample every frequency at its alias between zero and their Nyquist rate. Two terms closer
* than half a bin of the window, or one within a quarter bin of zero or of the Nyquist rate, can't
* be told apart. With an odd count of edges the highest bin lies half a bin under the Nyquist rate.
let bin = 1/window
let aliases = vector(frequencies)*0
let m = 0
while m < frequencies
  let frequency = carried[m]
  let aliases[m] = abs(frequency - 2*nyquist*floor(frequency/(2*nyquist) + 0.5))
  let alias = aliases[m]
  if (alias lt 0.25*bin) | (alias gt nyquist - 0.25*bin)
    echo "supply_jitter: error: the term at $&frequency Hz falls on a constant or on the edges' Nyquist rate ($&nyquist Hz)"
    quit 1
  end
  let n = 0
  while n < m
    let other = carried[n]
    if abs(alias - aliases[n]) lt 0.5*bin
      echo "supply_jitter: error: the terms at $&other Hz and $&frequency Hz fall together within the window"
      quit 1
    end
    let n = n + 1
  end
  let m = m + 1
end
let terms = 2 + 2*frequencies

save v(out) v(outref) v(xdut.qp) v(xdut.qn) v(xdut.vbn) v(xdut.vddq)
let tstop = tsettle + window + 2*period
echo "supply_jitter: transient to $&tstop s, $&tone_count tones from $&lowest Hz, $&frequencies frequencies in the fit"
tran $&tstep $&tstop

* Refuse a deck without the quiet rail
let rail_points = 0
let rail_points = length(v(xdut.vddq))
if rail_points = 0
  echo "supply_jitter: error: no node xdut.vddq"
  quit 1
end

* Signals whose rising zero crossings are timed
let prescaler = v(out) - vth
let reference = v(outref) - vth
let divider = v(xdut.qp) - v(xdut.qn)

let tend = tsettle + window
let valid = 1

foreach signal prescaler reference divider
  * Time the rising crossings, one an output period
  * A measure prints its result with seven digits and keeps only those, which is 1 ps at 1 us, so
  * each crossing is measured as a delay from a start on a 0.1 ns grid that prints exactly. A
  * crossing within a time step of the start is misplaced by picoseconds, so a first crossing less
  * than 0.1/fin after tsettle is skipped. Such a crossing can even read as a negative delay, which
  * is taken as a crossing at the start.
  echo "supply_jitter: timing $signal"
  let times = vector(count)*0 - 1
  let tfrom = tsettle
  let k = 0
  while k < count
    let delay = -1
    meas tran delay trig at=$&tfrom targ $signal val=0 rise=1 td=$&tfrom
    if (delay le 0) & (delay gt -0.1/fin) & (tfrom = tsettle)
      let delay = 0
    end
    if (delay lt 0) | ((delay = 0) & (tfrom > tsettle))
      break
    end
    let edge = tfrom + delay
    if edge ge tsettle + 0.1/fin
      let times[k] = edge
      let k = k + 1
    end
    let tfrom = 1e-10*ceil(1e10*(edge + 0.1/fin))
  end

  * Check one crossing an output period
  let dividing = 0
  if k = count
    let intervals = times[1,count-1] - times[0,count-2]
    if (vecmin(intervals) gt period - 0.5/fin) & (vecmax(intervals) lt period + 0.5/fin)
      let dividing = 1
    end
  end
  if dividing = 0
    echo "$signal does not cross once every $&ratio/fin after $&tsettle s"
    let valid = 0
    let tone_$signal = vector(3)*0 - 1
    let harmonic_$signal = vector(3)*0 - 1
    let pp_$signal = -1
    let drift_$signal = 0
  else
    * Build the basis of offset, drift and every carried frequency
    echo "supply_jitter: fitting $signal with $&terms terms"
    let index = vector(count)
    let error = 1e12*(times - times[0] - index*period)
    let basis0 = index*0 + 1
    let basis1 = 2*index/(count - 1) - 1
    let m = 0
    while m < frequencies
      let omega = 2*pi*carried[m]
      let sine_term = 2 + 2*m
      let cosine_term = 3 + 2*m
      set sine_name = "$&sine_term"
      set cosine_name = "$&cosine_term"
      let basis$sine_name = sin(omega*times)
      let basis$cosine_name = cos(omega*times)
      let m = m + 1
    end

    * Form the normal equations
    let gram = vector(terms*terms)*0
    let rhs = vector(terms)*0
    let r = 0
    while r < terms
      set row = "$&r"
      let rhs[r] = mean(basis$row*error)*count
      let c = r
      while c < terms
        set column = "$&c"
        let product = mean(basis$row*basis$column)*count
        let gram[terms*r + c] = product
        let gram[terms*c + r] = product
        let c = c + 1
      end
      let r = r + 1
    end

    * Solve them by elimination
    let solvable = 1
    let i = 0
    while i < terms
      let pivot = gram[(terms + 1)*i]
      if pivot le 1e-6*count
        let solvable = 0
        break
      end
      let r = i + 1
      while r < terms
        let factor = gram[terms*r + i]/pivot
        let c = i
        while c < terms
          let gram[terms*r + c] = gram[terms*r + c] - factor*gram[terms*i + c]
          let c = c + 1
        end
        let rhs[r] = rhs[r] - factor*rhs[i]
        let r = r + 1
      end
      let i = i + 1
    end
    let coef = vector(terms)*0
    if solvable
      let i = terms - 1
      while i ge 0
        let total = rhs[i]
        let c = i + 1
        while c < terms
          let total = total - gram[terms*i + c]*coef[c]
          let c = c + 1
        end
        let coef[i] = total/gram[(terms + 1)*i]
        let i = i - 1
      end
    else
      echo "supply_jitter: error: the fit of $signal is singular"
      quit 1
    end

    * Keep each tone's amplitude and second harmonic, the drift and the peak-to-peak error
    let amplitudes = vector(3)*0
    let harmonics = vector(3)*0
    let t = 0
    while t < tone_count
      let harmonic_term = 2 + 2*(tone_count + t)
      let amplitudes[t] = sqrt(coef[2 + 2*t]^2 + coef[3 + 2*t]^2)
      let harmonics[t] = sqrt(coef[harmonic_term]^2 + coef[harmonic_term + 1]^2)
      let t = t + 1
    end
    let tone_$signal = amplitudes
    let harmonic_$signal = harmonics
    let drift_$signal = 2*coef[1]
    let residual = error - coef[0] - coef[1]*basis1
    let pp_$signal = vecmax(residual) - vecmin(residual)

    * Refuse a signal that still drifts
    * More than 1 ps means that the run started too early. With the three tones together a longer
    * settle lowers the prescaler's drift, which the rail's gate filter leaves after the 1 MHz tone
    * starts, but not the reference's.
    let drift_now = drift_$signal
    if abs(drift_now) gt 1
      echo "$signal drifts by $&drift_now ps over the window, not settled"
      let valid = 0
    end
  end
end

* Report the figures only when both dividers were timed
if valid
  let tie_pp_ps = pp_prescaler
  let ref_tie_pp_ps = pp_reference
  let drift_ps = drift_prescaler
  let ref_drift_ps = drift_reference
  echo "tie_pp_ps = $&tie_pp_ps"
  echo "ref_tie_pp_ps = $&ref_tie_pp_ps"
  echo "drift_ps = $&drift_ps"
  echo "ref_drift_ps = $&ref_drift_ps"

  * Report each tone under its own name
  let worst = -1
  let worst_mhz = 0
  let undecided = 0
  let t = 0
  while t < tone_count
    let tone = tones[t]
    let tone_mhz = floor(tone/1e6 + 0.5)
    set mhz = "$&tone_mhz"
    let tone_ps = tone_prescaler[t]
    let ref_tone_ps = tone_reference[t]
    let cml_tone_ps = tone_divider[t]
    echo "tone_{$mhz}mhz_ps = $&tone_ps"
    echo "ref_tone_{$mhz}mhz_ps = $&ref_tone_ps"
    echo "cml_tone_{$mhz}mhz_ps = $&cml_tone_ps"
    if 2*tone lt nyquist
      let harmonic_ps = harmonic_prescaler[t]
      let ref_harmonic_ps = harmonic_reference[t]
      echo "harmonic_{$mhz}mhz_ps = $&harmonic_ps"
      echo "ref_harmonic_{$mhz}mhz_ps = $&ref_harmonic_ps"
    end
    if ref_tone_ps gt 0
      let tone_ratio = tone_ps/ref_tone_ps
      echo "ratio_{$mhz}mhz = $&tone_ratio"
      if tone_ratio gt worst
        let worst = tone_ratio
        let worst_mhz = tone_mhz
      end
    else
      echo "supply_jitter: the reference shows no tone at $&tone Hz"
      let undecided = 1
    end
    let t = t + 1
  end

  * Report the worst tone's ratio, which the row judges
  if undecided = 0
    echo "ratio = $&worst"
    echo "worst_tone_mhz = $&worst_mhz"
  end

  * Ripple of vbn and vddq over the window, whole and at each tone
  foreach rail vbn vddq
    let rail_max = -1
    let rail_min = -1
    meas tran rail_max max v(xdut.$rail) from=$&tsettle to=$&tend
    meas tran rail_min min v(xdut.$rail) from=$&tsettle to=$&tend
    let rail_pp_mv = 1000*(rail_max - rail_min)
    echo "{$rail}_pp_mv = $&rail_pp_mv"
    let t = 0
    while t < tone_count
      let tone = tones[t]
      let tone_mhz = floor(tone/1e6 + 0.5)
      set mhz = "$&tone_mhz"
      let omega = 2*pi*tone
      let rail_sine = v(xdut.$rail)*sin(omega*time)
      let rail_cosine = v(xdut.$rail)*cos(omega*time)
      let rail_in = 0
      let rail_quad = 0
      meas tran rail_in integ rail_sine from=$&tsettle to=$&tend
      meas tran rail_quad integ rail_cosine from=$&tsettle to=$&tend
      let rail_tone_mvpp = 4000*sqrt(rail_in^2 + rail_quad^2)/window
      echo "{$rail}_tone_{$mhz}mhz_mvpp = $&rail_tone_mvpp"
      let t = t + 1
    end
  end
end
.endc

.end
