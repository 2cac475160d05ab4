* steady: rectifier in the coil model at the target input amplitude, figures over three cycles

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
.param tmax=0.29n tprobe=0.5n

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
vprobe probe 0 {tprobe}

* only the vectors that the script reads are kept
.save v(ac1) v(ac2) v(pin1) v(pin2) v(vrec) v(out) v(pincmp) v(xdut.gn1) v(xdut.gn2)
.save i(vm1) i(vm2) i(vmrec) i(vmcmp) i(vmout)

* Gear integration, because trapezoidal ringing in the meter currents adds to the reverse charge.
* The step study of the Run-time budget chose it. The measured run takes 0.29 ns, the longest step
* whose figures stayed within the bench comparisons there. The probe sets only the drive and the
* start point, and runs at 0.5 ns. KLU halves the run time with the same figures, but cannot run a
* deck with .ic. The operating point of the extracted Rectifier v1 failed in some runs with the
* nodes of its bias resistor segments running away. A gmin of 1 nS alone did not hold them, and a
* shunt of 1 Tohm from every node to ground with it did.
.options method=gear klu gmin=1e-9 rshunt=1e12

.control
let cycle = @vperiod[dc]
let goal = @vtarget[dc]
let load = @rload[resistance]
let tmax_carry = @vstep[dc]
let probe_step = @vprobe[dc]
let susceptance = 0.25*cycle/(2*pi*@lsecondary[inductance])

* lengths in carrier cycles
let probe_cycles = 4
let first = 4
let cycles = 3

let stop_carry = (first + cycles)*cycle
let probe_stop = probe_cycles*cycle
set carry_step = $&tmax_carry
set carry_stop = $&stop_carry
set carry_probe_step = $&probe_step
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

* the window is cycles 4 to 7
tran $carry_step $carry_stop 0 $carry_step

let start = first*cycle
let finish = start + cycles*cycle
let magnitude = abs(v(ac1) - v(ac2))
let forward = (i(vmrec) + abs(i(vmrec)))/2
let reverse = (abs(i(vmrec)) - i(vmrec))/2
let pload = v(out)*i(vmout)
let pinput = v(pin1)*i(vm1) + v(pin2)*i(vm2)

* per-cycle peak and reverse charge
let k = 0
let peaks = 0
let ratios = 0
while k < cycles
  let ta = start + k*cycle
  let tb = ta + cycle
  meas tran cycle_peak max magnitude from=$&ta to=$&tb
  meas tran charge_forward integ forward from=$&ta to=$&tb
  meas tran charge_reverse integ reverse from=$&ta to=$&tb
  let peaks = peaks + cycle_peak
  * A cycle without forward charge counts as a ratio of 10, past any limit, instead of voiding
  * the run with a division by zero.
  let passed = charge_forward gt 0
  let ratios = ratios + passed*charge_reverse/(charge_forward + 1 - passed) + 10*(1 - passed)
  let k = k + 1
end

* window means
meas tran vrec_mean avg v(vrec) from=$&start to=$&finish
meas tran vrec_max max v(vrec) from=$&start to=$&finish
meas tran vrec_min min v(vrec) from=$&start to=$&finish
meas tran power_load avg pload from=$&start to=$&finish
meas tran power_input avg pinput from=$&start to=$&finish
meas tran current_cmp avg i(vmcmp) from=$&start to=$&finish

* switch turn-ons, turn-on lag and current at opening
* Each gate rise through half of vcmp is paired with the first falling zero crossing of its terminal
* after the terminal last rose through half of vcmp, so a terminal that dips through zero again in
* the same half cycle keeps its first crossing, and a rise before that crossing is a lead. Events
* are interpolated between samples, and a sample without an event sits at never with a divisor of 1,
* since a division by zero is an ngspice error.
let never = 1
* A window whose transient failed leaves arm_next undefined, and the loops over the terminal's rises
* would never end, so each takes at most this many steps, far more than the rises of the window.
let most_steps = 100
let last = length(time) - 2
let time_before = time[0,$&last]
let time_after = time[1,$&last+1]
let interval = time_after - time_before
let samples = length(time_before)
let most = 0
let fewest = 10
let latest = -never
let strays = 0
let largest_share = 0
let unopened = 0
foreach side 1 2
  let gate = v(xdut.gn$side) - v(pincmp)/2
  let arm = v(pin$side) - v(pincmp)/2
  let terminal = v(pin$side)
  let gate_before = gate[0,$&last]
  let gate_after = gate[1,$&last+1]
  let arm_before = arm[0,$&last]
  let arm_after = arm[1,$&last+1]
  let terminal_before = terminal[0,$&last]
  let terminal_after = terminal[1,$&last+1]
  let rise = (gate_before le 0) and (gate_after gt 0)
  let armed = (arm_before le 0) and (arm_after gt 0)
  let fall = (terminal_before gt 0) and (terminal_after le 0)
  let rise_time = time_before - gate_before*interval/(rise*(gate_after - gate_before) + 1 - rise)
  let rise_time = rise*rise_time + (1 - rise)*never
  let arm_time = time_before - arm_before*interval/(armed*(arm_after - arm_before) + 1 - armed)
  let arm_time = armed*arm_time + (1 - armed)*never
  let fall_time = time_before + terminal_before*interval/(fall*(terminal_before - terminal_after) + 1 - fall)
  let fall_time = fall*fall_time + (1 - fall)*never

  * rises in each cycle
  let k = 0
  while k < cycles
    let ta = start + k*cycle
    let tb = ta + cycle
    let count = nint(samples*mean((rise_time ge ta) and (rise_time lt tb)))
    let most = most + (count - most)*(count gt most)
    let fewest = fewest + (count - fewest)*(count lt fewest)
    let k = k + 1
  end

  * crossing paired with each rise
  let pair = 0*time_before + never
  let arm_at = vecmin(arm_time)
  let steps = 0
  while arm_at < finish
    let arm_next = vecmin(arm_time + never*(arm_time le arm_at))
    let crossing = vecmin(fall_time + never*(fall_time le arm_at))
    let pair = pair + (crossing - never)*((rise_time ge arm_at) and (rise_time lt arm_next))
    let arm_at = arm_next
    let steps = steps + 1
    if steps >= most_steps
      break
    end
  end

  * latest rise after its crossing
  let inside = (rise_time ge start) and (rise_time lt finish)
  let strays = strays + nint(samples*mean(inside and (pair ge never))) + (vecmax(inside) eq 0)
  let side_lag = vecmax(inside*(rise_time - pair) - (1 - inside)*never)
  let latest = latest + (side_lag - latest)*(side_lag gt latest)

  * A fall of the gate through 90 % of vcmp, as it leaves its on level, is an opening, since by half
  * of vcmp the switch has already partly turned off. The share of an opening is the forward current
  * out of the terminal at the opening over the largest forward current between the terminal's rises
  * through half of vcmp around it, and a current that has already reversed counts as none.
  let held = v(xdut.gn$side) - 0.9*v(pincmp)
  let held_before = held[0,$&last]
  let held_after = held[1,$&last+1]
  let flow = -i(vm$side)
  let flow_before = flow[0,$&last]
  let flow_after = flow[1,$&last+1]
  let opening = (held_before gt 0) and (held_after le 0)
  let part = held_before/(opening*(held_before - held_after) + 1 - opening)
  let open_time = opening*(time_before + part*interval) + (1 - opening)*never
  let open_flow = opening*(flow_before + part*(flow_after - flow_before))
  let open_flow = open_flow*(open_flow gt 0)

  * share of the half-cycle peak
  let share = 0*time_before
  let arm_at = 0
  let steps = 0
  while arm_at < finish
    let arm_next = vecmin(arm_time + never*(arm_time le arm_at))
    let peak = vecmax(((time ge arm_at) and (time lt arm_next))*flow)
    let share = share + ((open_time ge arm_at) and (open_time lt arm_next))*open_flow/(peak + (peak le 0))
    let arm_at = arm_next
    let steps = steps + 1
    if steps >= most_steps
      break
    end
  end

  * largest share in the window
  let opened = (open_time ge start) and (open_time lt finish)
  let unopened = unopened + (vecmax(opened) eq 0)
  let side_share = vecmax(opened*share)
  let largest_share = largest_share + (side_share - largest_share)*(side_share gt largest_share)
end

* A gate without a rise in some cycle makes turn_ons 0. A gate without a rise in the window, or a
* rise without a paired crossing, prints a lag of 1000 ns, past any lag that a cycle can hold. A
* gate that does not open in the window, or never reaches 90 % of vcmp, prints a share of 1000 %,
* past any that an opening can have.
let turn_ons = most*(fewest gt 0)
let ton_lag_ns = 1e9*latest*(strays eq 0) + 1000*(strays gt 0)
let off_current_pct = 100*largest_share*(unopened eq 0) + 1000*(unopened gt 0)

let vin_pk = peaks/cycles
let vcr = vrec_mean/vin_pk
let pce_pct = 100*power_load/power_input
let qrev_pct = 100*ratios/cycles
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
echo "turn_ons = $&turn_ons"
echo "ton_lag_ns = $&ton_lag_ns"
echo "off_current_pct = $&off_current_pct"
.endc
.end
