Model bench, input buffer

* Circuit
.include header.spice
.include cells.spice

* Defaults for a run by hand
.param vdd=1.8 fin=2e9 vin=0.02 dvdd=0 tstep=1
.csparam fin={fin} tsettle=2n cycles=8

* Sources
* The supply steps by dvdd at tstep, for the delay's change.
vsup vdd 0 pwl(0 {vdd} {tstep} {vdd} {tstep + 100p} {vdd + dvdd})
vbuf vddbuf 0 pwl(0 {vdd} {tstep} {vdd} {tstep + 100p} {vdd + dvdd})
vsp sp 0 sin(0 {vin/4} {fin})
rsp sp inp 50
vsn sn 0 sin(0 {-vin/4} {fin})
rsn sn inn 50
iiref iref 0 50u

* Device under test on its own supply, loaded by div2a
xbias vdd 0 iref rep rep vbn isspra_bias
xinbuf vddbuf 0 inp inn vbn ck1p ck1n isspra_inbuf
xdiv2a vdd 0 vbn ck1p ck1n ck2p ck2n isspra_div2a
xdiv2b vdd 0 vbn ck2p ck2n q2p q2n isspra_div2b

.control
save v(ck1p) v(ck1n) i(vbuf)
let pi = 3.14159265358979

* Gain at a small input and limited swing at a large one
foreach amplitude 0.02 1.0
  foreach frequency 1e9 2e9 3e9 4.5e9 6e9 8e9
    alterparam vin = $amplitude
    alterparam fin = $frequency
    reset
    let tstop = tsettle + (cycles + 1)/$frequency
    let step = 0.01/$frequency
    tran $&step $&tstop

    * Fundamental of the clock at div2a over whole periods
    let clock = v(ck1p) - v(ck1n)
    let wave_sin = clock*sin(2*pi*$frequency*time)
    let wave_cos = clock*cos(2*pi*$frequency*time)
    let tend = tsettle + cycles/$frequency
    meas tran sin_part integ wave_sin from=tsettle to=tend
    meas tran cos_part integ wave_cos from=tsettle to=tend
    let swing = 4*sqrt(sin_part^2 + cos_part^2)/(tend - tsettle)
    let common = (v(ck1p) + v(ck1n))/2
    meas tran common_mean avg common from=tsettle to=tend
    meas tran current avg i(vbuf) from=tsettle to=tend
    echo "point buffer fin=$frequency vin=$amplitude swing=$&swing sin=$&sin_part cos=$&cos_part cm=$&common_mean idd=$&current"
  end
end

* Delay at 200 mVpp and 2.0 GHz, before and after a supply step of 50 mV at 6 ns
alterparam vin = 0.2
alterparam fin = 2e9
alterparam dvdd = 0.05
alterparam tstep = 6n
reset
tran 5p 14n
let clock = v(ck1p) - v(ck1n)
let wave_sin = clock*sin(2*pi*2e9*time)
let wave_cos = clock*cos(2*pi*2e9*time)
meas tran sin_before integ wave_sin from=2n to=6n
meas tran cos_before integ wave_cos from=2n to=6n
meas tran sin_after integ wave_sin from=8n to=12n
meas tran cos_after integ wave_cos from=8n to=12n
meas tran current avg i(vbuf) from=2n to=6n
echo "point buffer_step fin=2e9 vin=0.2 dvdd=0.05 sin_before=$&sin_before cos_before=$&cos_before sin_after=$&sin_after cos_after=$&cos_after idd=$&current"
echo "done"
.endc
.end
