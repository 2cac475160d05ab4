* startup: active VREC from the amplitude loop, then a cold start with that drive held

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
.param tmax=0.25n tstop={38*tper} tlimit=20u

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
vstep step 0 {tmax}
vlimit limit 0 {tlimit}

.ic v(vrec)={vstart} v(out)={vstart}
* Gear integration, because trapezoidal ringing in the meter currents adds to the reverse charge.
* The step study of doc/budget.md chose it with the 0.25 ns step.
.options method=gear
.tran {tmax} {tstop} 0 {tmax}

.control
let cycle = @vperiod[dc]
let tmax_carry = @vstep[dc]
let limit_carry = @vlimit[dc]
let goal = @vtarget[dc]

* loop phase, as in the steady bench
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
let ta = 28*cycle
let tb = 38*cycle
meas tran vrec_active avg v(vrec) from=$&ta to=$&tb
let drive_held = @vamplitude[dc]
* vectors of the loop phase's plot are not seen from the next plot, so they pass as variables
set carry_active = $&vrec_active
set carry_cycle = $&cycle
set carry_drive = $&drive_held
set carry_limit = $&limit_carry
set carry_step = $&tmax_carry

* Cold start with the drive held. The run goes on until the cycle mean of VREC has stayed within
* 3 % of the active VREC for ten cycles, or until tlimit. It is checked every five cycles.
alterparam vstart = 0
alterparam nclamp = 0
alterparam a0 = $carry_drive
reset
alter vamplitude dc = $carry_drive
let check_at = 5*$carry_cycle
stop when time > $&check_at
tran $carry_step $carry_limit 0 $carry_step

* the run's own plot starts here
let vrec_active = $carry_active
let cycle = $carry_cycle
let drive_held = $carry_drive
let level = 0.9*vrec_active
let band = 0.03*vrec_active
let chunk = 5*cycle
let time_limit = $carry_limit
let checked = 0
let held = 0
let settled = 0
let running = 1
while running > 0
  let now = time[length(time) - 1]
  let complete = floor(now/cycle)
  while checked < complete
    let ta = checked*cycle
    let tb = ta + cycle
    meas tran cycle_mean avg v(vrec) from=$&ta to=$&tb
    if abs(cycle_mean - vrec_active) < band
      let held = held + 1
    else
      let held = 0
    end
    let checked = checked + 1
  end
  if held >= 10
    let settled = 1
    let running = 0
  else
    if now >= time_limit - cycle
      let running = 0
    else
      delete all
      let check_at = now + chunk
      stop when time > $&check_at
      resume
    end
  end
end

* last upward crossing of 90 %
meas tran vrec_highest max v(vrec)
let t90_us = 1000
if vrec_highest > level
  meas tran crossing when v(vrec)=$&level rise=last
  if settled > 0
    let t90_us = 1e6*crossing
  end
end
let t_end_us = 1e6*now
echo "vrec_active = $&vrec_active"
echo "drive_v = $&drive_held"
echo "settled = $&settled"
echo "t_end_us = $&t_end_us"
echo "t90_us = $&t90_us"
.endc
.end
