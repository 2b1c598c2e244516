Comparator decisions at +-0.3 mV about three common modes, inputs held on capacitors

.param common=0.225
.param delta=0.3m
.param step=2.5u
.param cycle=100n
.param jumps={7*step}

* SIGN OF HOLD - DAC IN EACH SETTLED STEP
.param sign0=-1 sign1=1 sign2=-1 sign3=-1 sign4=1 sign5=1 sign6=-1

* SUPPLIES
vdd vdd 0 {vdd}
vdd_comparator vdd_comparator 0 {vdd}

* CLOCK AND LATCH
* The latch is gated on for the last three cycles of every settled step, then for single
* decisions right after the dac jumps.
vclock clock_in 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n {cycle})
xclock_buf clock clock_in vdd 0 sg13g2_buf_2
venable enable_in 0 pwl(0 0
+ {step-290n} 0 {step-289.8n} {vdd} {step+10n} {vdd} {step+10.2n} 0
+ {2*step-290n} 0 {2*step-289.8n} {vdd} {2*step+10n} {vdd} {2*step+10.2n} 0
+ {3*step-290n} 0 {3*step-289.8n} {vdd} {3*step+10n} {vdd} {3*step+10.2n} 0
+ {4*step-290n} 0 {4*step-289.8n} {vdd} {4*step+10n} {vdd} {4*step+10.2n} 0
+ {5*step-290n} 0 {5*step-289.8n} {vdd} {5*step+10n} {vdd} {5*step+10.2n} 0
+ {6*step-290n} 0 {6*step-289.8n} {vdd} {6*step+10n} {vdd} {6*step+10.2n} 0
+ {7*step-290n} 0 {7*step-289.8n} {vdd} {7*step+10n} {vdd} {7*step+10.2n} 0
+ {jumps+6*cycle+10n} 0 {jumps+6*cycle+10.2n} {vdd} {jumps+7*cycle+10n} {vdd} {jumps+7*cycle+10.2n} 0
+ {jumps+9*cycle+10n} 0 {jumps+9*cycle+10.2n} {vdd} {jumps+11*cycle+10n} {vdd} {jumps+11*cycle+10.2n} 0
+ {jumps+14*cycle+10n} 0 {jumps+14*cycle+10.2n} {vdd} {jumps+15*cycle+10n} {vdd} {jumps+15*cycle+10.2n} 0
+ {jumps+17*cycle+10n} 0 {jumps+17*cycle+10.2n} {vdd} {jumps+19*cycle+10n} {vdd} {jumps+19*cycle+10.2n} 0)
xenable_buf enable enable_in vdd 0 sg13g2_buf_2
xlatch_gate latch clock enable vdd 0 sg13g2_nor2b_2

* HOLD
* Hold is set on Cs through a switch that closes for the first 1.5 us of every settled step and
* then leaves hold floating, as the sampler does, through the decisions and the dac jumps. A fixed
* resistor let hold relax towards its source while dac sat vref/2 away, so the return of dac left
* hold short of its level at the decision, which a floating hold does not do.
vhold_source hold_source 0 pwl(0 {common+sign0*delta/2}
+ {step+20n} {common+sign0*delta/2} {step+21n} {common+sign1*delta/2}
+ {2*step+20n} {common+sign1*delta/2} {2*step+21n} {common+sign2*delta/2}
+ {3*step+20n} {common+sign2*delta/2} {3*step+21n} {common+sign3*delta/2}
+ {4*step+20n} {common+sign3*delta/2} {4*step+21n} {common+sign4*delta/2}
+ {5*step+20n} {common+sign4*delta/2} {5*step+21n} {common+sign5*delta/2}
+ {6*step+20n} {common+sign5*delta/2} {6*step+21n} {common+sign6*delta/2})
vhold_switch hold_switch 0 pwl(0 1 {1.5u} 1 {1.5u+1n} 0
+ {step+30n} 0 {step+31n} 1 {step+1.5u} 1 {step+1.5u+1n} 0
+ {2*step+30n} 0 {2*step+31n} 1 {2*step+1.5u} 1 {2*step+1.5u+1n} 0
+ {3*step+30n} 0 {3*step+31n} 1 {3*step+1.5u} 1 {3*step+1.5u+1n} 0
+ {4*step+30n} 0 {4*step+31n} 1 {4*step+1.5u} 1 {4*step+1.5u+1n} 0
+ {5*step+30n} 0 {5*step+31n} 1 {5*step+1.5u} 1 {5*step+1.5u+1n} 0
+ {6*step+30n} 0 {6*step+31n} 1 {6*step+1.5u} 1 {6*step+1.5u+1n} 0)
shold hold_source hold hold_switch 0 hold_switch_model
.model hold_switch_model sw vt=0.5 ron=10k roff=1e15
xcs hold 0 cap_cmim w=25.8u l=25.8u

* DAC
* C2 is fed through 2.6 kOhm, which settles like a share (6 ns). After the settled steps the dac
* moves vref/2 away from hold, then comes back to 0.3 mV from hold one cycle before the latch.
* A share moves dac by at most vref/2, so these are the largest steps a trial can end with.
vdac_source dac_source 0 pwl(0 {common-sign0*delta/2}
+ {step+20n} {common-sign0*delta/2} {step+21n} {common-sign1*delta/2}
+ {2*step+20n} {common-sign1*delta/2} {2*step+21n} {common-sign2*delta/2}
+ {3*step+20n} {common-sign2*delta/2} {3*step+21n} {common-sign3*delta/2}
+ {4*step+20n} {common-sign3*delta/2} {4*step+21n} {common-sign4*delta/2}
+ {5*step+20n} {common-sign4*delta/2} {5*step+21n} {common-sign5*delta/2}
+ {6*step+20n} {common-sign5*delta/2} {6*step+21n} {common-sign6*delta/2}
+ {jumps+20n} {common-sign6*delta/2} {jumps+21n} {min(vref, common+vref/2)}
+ {jumps+8*cycle+20n} {min(vref, common+vref/2)} {jumps+8*cycle+21n} {common+sign6*delta/2-delta}
+ {jumps+12*cycle+20n} {common+sign6*delta/2-delta} {jumps+12*cycle+21n} {max(0, common-vref/2)}
+ {jumps+16*cycle+20n} {max(0, common-vref/2)} {jumps+16*cycle+21n} {common+sign6*delta/2+delta})
rdac dac_source dac 2.6k
xc2 dac 0 cap_cmim w=39u l=39u

* DEVICE UNDER TEST AND LOAD
xcomparator hold dac latch out vdd_comparator 0 comparator
xload out_buffered out vdd 0 sg13g2_buf_1

* FOLLOWER WELLS
* These stand for the n-well junctions, which the extraction leaves out. Each follower has two
* wells of 5.27 by 12.31 um, 42 fF at zero bias, about 32 fF at the 0.8 V that the follower holds.
cwell_hold xcomparator.fol_hold 0 32f
cwell_dac xcomparator.fol_dac 0 32f

.control
save out latch hold dac vdd vdd_comparator#branch xcomparator.set xcomparator.reset

compose commons values 0.02 0.225 0.43
compose step_expected values 0 1 0 0 1 1 0
compose jump_cycles values 6 9 10 14 17 18
compose jump_expected values 0 1 1 1 0 0
let failures = 0
let late_worst = 0
let kick_worst = 0
let current_worst = 0
let run = 0
while run < 3
  let common = commons[run]
  alterparam common = $&common
  reset
  tran 0.1n 19.5u 0 1n
  let supply = v(vdd)[0]
  let difference = v(hold) - v(dac)

  * DECISION TIMES
  * Out is read 1 ns before the clock edge that samples it.
  let rises = vector(27)
  let expected_values = vector(27)
  let index = 0
  let j = 0
  while j < 7
    let k = 22
    while k < 25
      let rises[index] = j*2.5u + k*100n + 50n
      let expected_values[index] = step_expected[j]
      let index = index + 1
      let k = k + 1
    end
    let j = j + 1
  end
  let j = 0
  while j < 6
    let rises[index] = 17.5u + jump_cycles[j]*100n + 50n
    let expected_values[index] = jump_expected[j]
    let index = index + 1
    let j = j + 1
  end

  * DECISIONS
  * A decision counts when exactly one of set and reset is high at the read, on the expected side,
  * and out agrees. The set-reset latch keeps the last decision on out, so the late time integrates
  * out being wrong or set and reset being undecided, from the falling clock edge to the read. A
  * decision that never comes counts 49 ns even when out already stood on the expected side.
  let undecided = 1 - abs(v(xcomparator.set) - v(xcomparator.reset))/supply
  let index = 0
  while index < 27
    let rise = rises[index]
    let read = rise + 49n
    let expected = expected_values[index]
    let wrong = expected*(1 - v(out)/supply) + (1 - expected)*v(out)/supply
    let pending = undecided + wrong - undecided*wrong

    * A failed meas keeps its old value, so each is cleared first and a miss voids the run.
    unlet out_read set_read reset_read late
    meas tran out_read find v(out) at=$&read
    meas tran set_read find v(xcomparator.set) at=$&read
    meas tran reset_read find v(xcomparator.reset) at=$&read
    meas tran late integ pending from=$&rise to=$&read
    let set_high = set_read gt supply/2
    let reset_high = reset_read gt supply/2
    let out_high = out_read gt supply/2
    let right = (set_high ne reset_high)*(set_high eq expected)*(out_high eq expected)
    let failures = failures + 1 - right
    let late_worst = late_worst + (late - late_worst)*(late gt late_worst)
    if index < 21
      unlet difference_rise difference_read
      meas tran difference_rise find difference at=$&rise
      meas tran difference_read find difference at=$&read
      let kick = abs(difference_read - difference_rise)
      let kick_worst = kick_worst + (kick - kick_worst)*(kick gt kick_worst)
    end
    let index = index + 1
  end

  * CURRENT
  * The first step is left out, because the operating point leaves the set-reset latch metastable.
  meas tran current avg vdd_comparator#branch from=2.5u to=17.5u
  let current_worst = current_worst + (-current - current_worst)*(-current gt current_worst)
  let run = run + 1
end

* FIGURES
let late_ns = late_worst*1e9
let kick_uv = kick_worst*1e6
let current_ua = current_worst*1e6
echo "decision_failures = $&failures"
echo "decision_late_ns = $&late_ns"
echo "input_kick_uv = $&kick_uv"
echo "comparator_current_ua = $&current_ua"
.endc

.end
