* steady: rectifier in the coil model at the target input amplitude, figures over ten carrier cycles

* link and load
.param w0={2*3.141592653589793*f0} tper={1/f0}
.param r1={w0*l1/q1} r2={w0*l2/q2} c1={1/(w0*w0*l1)} c2={1/(w0*w0*l2)}

* Starting point from the link equations. VREC is taken as VIN,pk less 0.35 V of PMOS and switch
* drop, and the rectifier as the resistance rl pce / (2 vcr^2) across the secondary with a PCE of
* 0.85, reflected into the primary through the mutual reactance.
.param vexpected={vdd-0.35} vstart={vexpected} vcr0={vexpected/vdd}
.param req={0.85*rl/(2*vcr0*vcr0)} x2={w0*l2} xm={w0*kc*sqrt(l1*l2)} z2={r2+x2*x2/req}
.param a0={vdd*(rs+r1+xm*xm/z2)*z2/(xm*x2)}

* CL as one square cap_cmim of 1.5 fF/um2 and 40 aF/um of edge at typical
.param side={1e-6*(sqrt(16*40e-18*40e-18+4*1.5e-15*cl)-4*40e-18)/(2*1.5e-15)}

* While the coils ring up, a bench clamp holds CL at the expected VREC, so that the link settles
* into nearly its final load. It lets go after nclamp cycles.
.param nclamp=6
.param tmax=0.25n tstop={38*tper}

* primary
vamplitude amplitude 0 {a0}
bdrive source 0 v=v(amplitude)*sin(w0*time)
rsource source p1 {rs}
cprimary p1 p2 {c1}
rprimary p2 p3 {r1}
lprimary p3 0 {l1}

* secondary
lsecondary ac1 s1 {l2}
rsecondary s1 ac2 {r2}
csecondary ac1 ac2 {c2}
kcoupling lprimary lsecondary {kc}
rbleed1 ac1 0 1g
rbleed2 ac2 0 1g

* block and meters
vm1 ac1 pin1 0
vm2 ac2 pin2 0
xdut pin1 pin2 pinrec pincmp 0 rectifier
vmrec pinrec vrec 0
vmcmp vrec pincmp 0
vmout vrec out 0
xcl out 0 cap_cmim w={side} l={side}
rload out 0 {rl}
bclamp out 0 i=0.1*(v(out)-vstart)*(time<nclamp*tper)

* constants for the control script
vperiod period 0 {tper}
vtarget target 0 {vdd}

.ic v(vrec)={vstart} v(out)={vstart}
* Gear integration, because trapezoidal ringing in the meter currents adds to the reverse charge.
* The step study of doc/budget.md chose it with the 0.25 ns step.
.options method=gear
.tran {tmax} {tstop} 0 {tmax}

.control
let cycle = @vperiod[dc]
let goal = @vtarget[dc]

* Amplitude loop. At the end of cycle 20 the mean of the peaks of the last four cycles is compared
* with the target, and the drive is scaled by their ratio. Averaging over four cycles keeps the
* slow swing of VREC on CL out of the correction. The drive is then held for eight cycles, about
* two time constants of VREC on CL, before the window of cycles 28 to 38.
let trim_at = 20*cycle
stop when time > $&trim_at
run
let magnitude = abs(v(ac1) - v(ac2))
let tb = trim_at
let peak_sum = 0
let k = 0
while k < 4
  let ta = tb - cycle
  meas tran one_peak max magnitude from=$&ta to=$&tb
  let peak_sum = peak_sum + one_peak
  let tb = ta
  let k = k + 1
end
let drive_next = @vamplitude[dc]*4*goal/peak_sum
alter vamplitude dc = $&drive_next
delete all
resume

let start = 28*cycle
let finish = start + 10*cycle
let magnitude = abs(v(ac1) - v(ac2))
let forward = (i(vmrec) + abs(i(vmrec)))/2
let reverse = (abs(i(vmrec)) - i(vmrec))/2
let pload = v(out)*i(vmout)
let pinput = v(pin1)*i(vm1) + v(pin2)*i(vm2)

* per-cycle peak and reverse charge
let k = 0
let peaks = 0
let ratios = 0
while k < 10
  let ta = start + k*cycle
  let tb = ta + cycle
  meas tran cycle_peak max magnitude from=$&ta to=$&tb
  meas tran charge_forward integ forward from=$&ta to=$&tb
  meas tran charge_reverse integ reverse from=$&ta to=$&tb
  let peaks = peaks + cycle_peak
  let ratios = ratios + charge_reverse/charge_forward
  let k = k + 1
end

* window means
meas tran vrec_mean avg v(vrec) from=$&start to=$&finish
meas tran vrec_max max v(vrec) from=$&start to=$&finish
meas tran vrec_min min v(vrec) from=$&start to=$&finish
meas tran power_load avg pload from=$&start to=$&finish
meas tran power_input avg pinput from=$&start to=$&finish
meas tran current_cmp avg i(vmcmp) from=$&start to=$&finish

let vin_pk = peaks/10
let vcr = vrec_mean/vin_pk
let pce_pct = 100*power_load/power_input
let qrev_pct = 100*ratios/10
let ibias_ua = 1e6*current_cmp
let ripple_mv = 1e3*(vrec_max - vrec_min)
let vin_err_pct = 100*abs(vin_pk - goal)/goal
let drive_v = @vamplitude[dc]
echo "vin_pk = $&vin_pk"
echo "vin_err_pct = $&vin_err_pct"
echo "vrec = $&vrec_mean"
echo "vcr = $&vcr"
echo "pce_pct = $&pce_pct"
echo "qrev_pct = $&qrev_pct"
echo "ibias_ua = $&ibias_ua"
echo "ripple_mv = $&ripple_mv"
echo "drive_v = $&drive_v"
.endc
.end
