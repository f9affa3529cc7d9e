Model current bench, supply current in each mode

* Circuit
.include header.spice
.include cells.spice
.include top.spice

* Defaults for a run by hand
.param vdd=1.8 fin=2e9 vin=0.2 ratio=4
.csparam tsettle=48 window=16

* Sources
vsup vdd 0 {vdd}
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* div8 from a kit inverter on its own supply, so that vsup carries the prescaler alone
vlogic vlogic 0 {vdd}
vmode mode 0 {ratio > 6 ? 0 : vdd}
xmode mode 0 0 vlogic vlogic div8 sky130_fd_sc_hd__inv_1

* Device under test
xdut vdd 0 inp inn iref div8 out isspra_top
cload out 0 50f

.control
save i(vsup) v(div8)

* Mean supply current over 16 input periods, whole output periods in either mode, after 48 periods
* in which the bias and the select settle. Nothing here needs the circuit to divide, so the figure
* stands under a fault that stops it. A step of a fiftieth of an input period moved the mean by
* under 0.01% against a hundredth and halves the run (hand run at tt, div2a extracted).
foreach mode 4 8
  foreach frequency 0.5e9 2e9
    alterparam ratio = $mode
    alterparam fin = $frequency
    reset
    let tstart = tsettle/$frequency
    let tstop = (tsettle + window)/$frequency
    let step = 0.02/$frequency
    tran $&step $&tstop
    let current = 0
    let level = -1
    meas tran current avg i(vsup) from=$&tstart to=$&tstop
    meas tran level avg v(div8) from=$&tstart to=$&tstop
    let idd = -current
    echo "point current ratio=$mode fin=$frequency idd=$&idd div8=$&level"
  end
end
echo "done"
.endc
.end
