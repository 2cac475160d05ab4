* startup: active VREC from the amplitude loop's probe, then a cold start with that drive held

* link and load
.param w0={2*3.141592653589793*f0} tper={1/f0}
.param r1={w0*l1/q1} r2={w0*l2/q2} c1={1/(w0*w0*l1)} c2={1/(w0*w0*l2)}
.param x1={w0*l1} x2={w0*l2} xm={w0*kc*sqrt(l1*l2)}

* Start point: VREC, the fundamental amplitude of v(ac1, ac2), and the block's input resistance and
* susceptance at the fundamental. The first guess takes VREC as VIN,pk less 0.35 V, a PCE of 0.85
* and no susceptance. The probe of the control script replaces all four with what the block does.
.param vstart={vdd-0.35} vfund={vdd} req={0.85*rl*vdd*vdd/(2*vstart*vstart)} bsus=0

* Link state for v(ac1, ac2) = vfund sin(w0 t) across C2 and the block, from the phasors of the
* link equations. The drive is dp sin - dq cos, and the coil currents and the C1 voltage are set at
* t = 0 by sources that let go within 1 ps, so the overcoupled coils start in their steady state
* instead of ringing up from rest.
.param er={r2/req-x2*bsus} ei={x2/req+r2*bsus+r2/x2}
.param dp={(rs+r1)*ei/xm+xm*(bsus+1/x2)} dq={(rs+r1)*er/xm+xm/req} dm={sqrt(dp*dp+dq*dq)}
.param a0={vfund*dm} il1={-vfund*er/xm} il2={-vfund*(bsus+1/x2)} vc1={-x1*vfund*ei/xm}

* CL as one square cap_cmim of 1.5 fF/um2 and 40 aF/um of edge at typical
.param side={1e-6*(sqrt(16*40e-18*40e-18+4*1.5e-15*cl)-4*40e-18)/(2*1.5e-15)}

* The bench clamp sets CL to vstart in the operating point, which is why the decks need no .ic, and
* lets go after nclamp cycles. At 10 A/V the load current moves it by less than 0.1 mV.
.param nclamp=0.01
.param tmax=0.5n tlimit=20u

* primary
vamplitude amplitude 0 {a0}
bdrive source 0 v=v(amplitude)*(dp*sin(w0*time)-dq*cos(w0*time))/dm
rsource source p1 {rs}
vset1 p1c p1 pwl(0 {vc1+a0*dq/dm} 1p 0)
cprimary p1c p2 {c1}
rprimary p2 p3 {r1}
lprimary p3 0 {l1}
iset1 0 p3 pwl(0 {il1} 1p 0)

* secondary
lsecondary ac1 s1 {l2}
iset2 s1 ac1 pwl(0 {il2} 1p 0)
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
bclamp out 0 i=10*(v(out)-vstart)*(time<nclamp*tper)

* constants for the control script
vperiod period 0 {tper}
vtarget target 0 {vdd}
vstep step 0 {tmax}
vlimit limit 0 {tlimit}

* only the vectors that the script reads are kept
.save v(ac1) v(ac2) v(pin1) v(pin2) v(vrec) i(vm1) i(vm2) i(vmrec) i(vmcmp)

* Gear integration, as in the steady bench. This bench measures no reverse charge, and at 0.5 ns
* its t90 lies within 0.03 % of that at 0.25 ns (Run-time budget, section Step study). At 0.6 and
* 0.75 ns the cold start of the schematic Rectifier v1 stopped with "timestep too small" at some
* row points, which it did at none at 0.5 ns. KLU halves the run time with the same figures, but
* cannot run a deck with .ic. The operating point of the extracted Rectifier v1 failed in some runs
* with the nodes of its bias resistor segments running away. A gmin of 1 nS alone did not hold
* them, and a shunt of 1 Tohm from every node to ground with it did.
.options method=gear klu gmin=1e-9 rshunt=1e12

.control
let cycle = @vperiod[dc]
let goal = @vtarget[dc]
let load = @rload[resistance]
let tmax_carry = @vstep[dc]
let limit_carry = @vlimit[dc]
let susceptance = 0.25*cycle/(2*pi*@lsecondary[inductance])

let probe_cycles = 4
let probe_stop = probe_cycles*cycle
set carry_step = $&tmax_carry
set carry_limit = $&limit_carry
set carry_cycle = $&cycle
set carry_probe_step = $&tmax_carry
set carry_probe_stop = $&probe_stop

* Amplitude loop. One probe runs from the first guess, long enough for the comparators to settle,
* and its last cycle sets the start point and the drive, which is held from then on. VREC is the
* target less the measured drop from the input peak to VREC, and the fundamental scales with the
* peak. req draws the power that RL and vcmp will take at the target, at the block's measured
* efficiency, and bsus is the block's measured susceptance.
tran $carry_probe_step $carry_probe_stop 0 $carry_probe_step
let tb = time[length(time) - 1]
let ta = tb - cycle
let angle = 2*pi*time/cycle
let magnitude = abs(v(ac1) - v(ac2))
let voltage_sin = (v(ac1) - v(ac2))*sin(angle)
let voltage_cos = (v(ac1) - v(ac2))*cos(angle)
let current_sin = i(vm1)*sin(angle)
let current_cos = i(vm1)*cos(angle)
let pinput = v(pin1)*i(vm1) + v(pin2)*i(vm2)
let pblock = v(vrec)*i(vmrec)
meas tran probe_peak max magnitude from=$&ta to=$&tb
meas tran probe_vrec avg v(vrec) from=$&ta to=$&tb
meas tran probe_vsin integ voltage_sin from=$&ta to=$&tb
meas tran probe_vcos integ voltage_cos from=$&ta to=$&tb
meas tran probe_isin integ current_sin from=$&ta to=$&tb
meas tran probe_icos integ current_cos from=$&ta to=$&tb
meas tran probe_input avg pinput from=$&ta to=$&tb
meas tran probe_block avg pblock from=$&ta to=$&tb
meas tran probe_cmp avg i(vmcmp) from=$&ta to=$&tb
let square = probe_vsin*probe_vsin + probe_vcos*probe_vcos
let vrec_next = goal - probe_peak + probe_vrec
let shape = 2*sqrt(square)/(cycle*probe_peak)
let efficiency = probe_block/(probe_input + (probe_input eq 0))
let bsus_next = (probe_icos*probe_vsin - probe_isin*probe_vcos)/square

* A block that returns more charge than it passes, or none, gives a negative efficiency and with it
* a start point that the solver cannot follow. Each correction is therefore held within bounds that
* the committed block stays well inside. The susceptance bound is a quarter of that of C2.
let vrec_next = vrec_next + (0.2*goal - vrec_next)*(vrec_next lt 0.2*goal) + (goal - vrec_next)*(vrec_next gt goal)
let shape = shape + (0.8 - shape)*(shape lt 0.8) + (1.2 - shape)*(shape gt 1.2)
let efficiency = efficiency + (0.2 - efficiency)*(efficiency lt 0.2) + (1 - efficiency)*(efficiency gt 1)
let bsus_next = bsus_next + (-susceptance - bsus_next)*(bsus_next lt -susceptance) + (susceptance - bsus_next)*(bsus_next gt susceptance)

let fund_next = goal*shape
let power_next = (vrec_next*vrec_next/load + vrec_next*probe_cmp)/efficiency
let req_next = fund_next*fund_next/(2*power_next)
set carry_vrec = $&vrec_next
set carry_fund = $&fund_next
set carry_req = $&req_next
set carry_bsus = $&bsus_next
alterparam vstart = $carry_vrec
alterparam vfund = $carry_fund
alterparam req = $carry_req
alterparam bsus = $carry_bsus
reset
destroy all

* The probe's start point is its measure of VREC in active operation at the target input, and
* vectors of the probe's plot are gone after destroy, so the level passes as a variable.
let drive_held = @vamplitude[dc]
set carry_active = $carry_vrec
set carry_drive = $&drive_held

* Cold start with the drive held, from a link at rest and an empty CL. The run goes on until the
* cycle mean of VREC has stayed within 3 % of the active VREC for ten cycles, or until tlimit. It is
* checked every five cycles.
alterparam vstart = 0
alterparam vfund = 0
alterparam nclamp = 0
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
let before = -1
while running > 0
  let now = time[length(time) - 1]

  * A run that stopped on its own, such as one aborted with "timestep too small", does not move on
  * when resumed, and would hold the loop forever. It ends the cold start unsettled.
  if now <= before
    let running = 0
    break
  end
  let before = now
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
