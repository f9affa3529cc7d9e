Divide bench

* Circuit
.include ../cells/isspra_top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=2e9 vin=0.2 ratio=4
.param tsettle=20n cycles=100 fine=0
.csparam fin={fin} vth={vdd/2} tsettle={tsettle} cycles={cycles} ratio={ratio}

* Cap the step
* alternation_ps moved at ff_cold and at 0.5 GHz under a cap looser than 0.02 of an input period,
* so the divide-by-4 mode keeps that. With div8 high the rows read only the count and the supply
* current, and neither moved at 0.05. Set fine=1 to read the alternation with div8 high.
.csparam fine={fine} coarse={ratio == 8 && fine == 0 ? 1 : 0}
.csparam tstep={(ratio == 8 && fine == 0 ? 0.05 : 0.02)/fin}
.csparam tstop={tsettle + (cycles + 2)*ratio/fin}

* Sources
vsup vdd 0 {vdd}
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Mode select through a kit inverter, as the user's logic drives div8
vmode mode 0 {ratio == 8 ? 0 : vdd}
xmode mode 0 0 vdd vdd div8 sky130_fd_sc_hd__inv_1

* Device under test
xdut vdd 0 inp inn iref div8 out isspra_top
cload out 0 50f

.control
save v(out) i(vsup)
tran $&tstep $&tstop

* Count correct cycles
* meas can place t0 a little before tsettle, inside the step that spans it, so each later search
* starts half an input period after t0 to pass that edge.
let t0 = -1
meas tran t0 when v(out)=vth rise=1 td=tsettle
let correct = 0
let k = 1
let tlast = t0
let odd_sum = 0
let even_sum = 0
while t0 > 0 and k <= cycles
  let tedge = -1
  meas tran tedge when v(out)=vth rise=$&k td=t0+0.5/fin
  if tedge < 0
    break
  end
  if abs(tedge - t0 - ratio*k/fin) < 0.5/fin
    let correct = correct + 1
  end
  if floor(k/2)*2 eq k
    let even_sum = even_sum + tedge - tlast
  else
    let odd_sum = odd_sum + tedge - tlast
  end
  let tlast = tedge
  let k = k + 1
end
if t0 > 0
  echo "cycles = $&correct"
end

* Compare the odd and the even periods
* Its magnitude is printed, because a signed figure that reads a hair under zero fails a lone
* maximum. It is printed only under the finer step cap, which resolves it, and only when every
* counted cycle is correct.
if coarse
  echo "divide: alternation is not read with div8 high at the coarse step"
else
  if t0 > 0 and cycles >= 2 and correct eq cycles
    let odd_count = cycles - floor(cycles/2)
    let even_count = floor(cycles/2)
    let alternation_ps = 1e12*abs(odd_sum/odd_count - even_sum/even_count)
    echo "alternation_ps = $&alternation_ps"
  else
    echo "divide: no alternation figure, $&correct of $&cycles cycles correct"
  end
end

* Mean supply current over the counted cycles
if tlast > t0
  meas tran isup avg i(vsup) from=t0 to=tlast
  let idd_ma = -isup*1e3
  echo "idd_ma = $&idd_ma"
end
.endc
.end
