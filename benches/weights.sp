pitch-lift dac group weights from the top plate at each carry, with the plate gain
.include ../analog/pitch_lift.spice

.param thalf=31.25u tcycle={4*thalf} tfirst=250u tread=10u tswap={tread+1u} tedge=5n tmax=5u
.csparam vref_c={vref} thalf_c={thalf} tcycle_c={tcycle} tfirst_c={tfirst} tread_c={tread} tswap_c={tswap}
.csparam tmax_c={tmax}

* supplies, ramped from zero so that no operating point is needed
vvdd vdd 0 pwl(0 0 20u {vdd})
vvref vref 0 pwl(0 0 20u {vref})

* enable, then the reference settles before the first sample
* the wire load keeps ngspice from a timestep too small on the enable pin at a drive edge; with the
* drawn reference 10 fF still stopped it at ff_1v1_70c, 30 fF did not
ven en_src 0 pwl(0 0 25u 0 {25u+tedge} {vdd})
ren en_src en 5k
cen_load en 0 30f

* comparator clock held high, the core's idle state, in which the converter also switches its drivers
rcmp_clkb vdd cmp_clkb 5k

* one cycle: sample for half a clock, float for half a clock, drivers on for half a clock, then
* drivers off for half a clock before the next sample
* the second code follows the first reading after a microsecond, because over a whole clock the
* floating top plate drifted by 0.2% of a carry
vsample sample 0 pulse(0 1 {tfirst} {tedge} {tedge} {thalf-tedge} {tcycle})
vdrive drive 0 pulse(0 1 {tfirst+2*thalf} {tedge} {tedge} {thalf-tedge} {tcycle})
vswap swap 0 pulse(0 1 {tfirst+2*thalf+tswap} {tedge} {tedge} {thalf-tswap-tedge} {tcycle})

* both codes, set by the control section while the drivers are off
vcode_a code_a 0 dc 0
vcode_b code_b 0 dc 0

* logic drivers behind 5 kohm, edges from the pulses
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.func pick(weight) {bit(v(code_a), weight)*(1 - v(swap)) + bit(v(code_b), weight)*v(swap)}
bsmp smp_src 0 v=v(vdd)*(1-v(sample))
bhiz hiz_src 0 v=v(vdd)*(1-v(drive))
bb7 b7_src 0 v=v(vdd)*v(drive)*pick(128)
bb6 b6_src 0 v=v(vdd)*v(drive)*pick(64)
bb5 b5_src 0 v=v(vdd)*v(drive)*pick(32)
bb4 b4_src 0 v=v(vdd)*v(drive)*pick(16)
bb3 b3_src 0 v=v(vdd)*v(drive)*pick(8)
bb2 b2_src 0 v=v(vdd)*v(drive)*pick(4)
bb1 b1_src 0 v=v(vdd)*v(drive)*pick(2)
bb0 b0_src 0 v=v(vdd)*v(drive)*pick(1)
rsmp smp_src smp_clkb 5k
rhiz hiz_src hiz 5k
rb7 b7_src b7 5k
rb6 b6_src b6 5k
rb5 b5_src b5 5k
rb4 b4_src b4 5k
rb3 b3_src b3 5k
rb2 b2_src b2 5k
rb1 b1_src b1 5k
rb0 b0_src b0 5k

* input, set by the control section between samples
vvin vin_src 0 dc 0
rvin vin_src vin 1k

xdut vdd 0 vref vin en cmp_clkb smp_clkb hiz b7 b6 b5 b4 b3 b2 b1 b0 cmp pitch_lift
ccmp_load cmp 0 10f

.control
set num_threads=1
save v(xdut.top) v(xdut.refp) v(vin) v(vref)

* schedule, two codes on each sample
* carry k: code 2^k - 1, then code 2^k, sampled at 2^k lsb
* plate gain: code 16 sampled at 8 and at 24 lsb, each followed by the code of its input
let cycles = 10
let readings = 2*cycles
let passes = 2
let rows = readings + passes*2*8
let codes = vector(readings)*0
let levels = vector(cycles)*0
let carry = 0
while carry < 8
  let codes[2*carry] = 2^carry - 1
  let codes[2*carry+1] = 2^carry
  let levels[carry] = 2^carry
  let carry = carry + 1
end
let codes[16] = 16
let codes[17] = 8
let levels[8] = 8
let codes[18] = 16
let codes[19] = 24
let levels[9] = 24

let stamps = vector(rows)*0
let row_code = vector(rows)*0
let row_entry = vector(rows)*0
let top_read = vector(rows)*0
let refp_read = vector(rows)*0
let vin_read = vector(rows)*0
let vref_read = vector(rows)*0
let unbracketed = 0

* readings, each interpolated between the two time points around its read time
let cycle = 0
let reading = 0
let tstop = tfirst_c + (cycles + rows - readings - 1)*tcycle_c + 2*thalf_c + tswap_c + tread_c + 1e-6
let target = tfirst_c - thalf_c/2
stop when time > $&target
tran 1u $&tstop 0 $&tmax_c uic
while cycle < cycles
  let value = codes[2*cycle]
  alter vcode_a dc = $&value
  let value = codes[2*cycle+1]
  alter vcode_b dc = $&value
  let value = levels[cycle]*vref_c/256
  alter vvin dc = $&value

  let step = 0
  while step < 2
    delete all
    let target = tfirst_c + cycle*tcycle_c + 2*thalf_c + step*tswap_c + tread_c
    stop when time > $&target
    resume
    let last = length(time) - 1
    let before = time[last-1]
    let after = time[last]
    if (before gt target + 1e-12) | (after lt target)
      let unbracketed = unbracketed + 1
    end
    let share = (target - before)/(after - before)
    let trace = v(xdut.top)
    let top_read[reading] = trace[last-1] + share*(trace[last] - trace[last-1])
    let trace = v(xdut.refp)
    let refp_read[reading] = trace[last-1] + share*(trace[last] - trace[last-1])
    let trace = v(vin)
    let vin_read[reading] = trace[last-1] + share*(trace[last] - trace[last-1])
    let trace = v(vref)
    let vref_read[reading] = trace[last-1] + share*(trace[last] - trace[last-1])
    let stamps[reading] = target
    let row_code[reading] = codes[reading]
    let row_entry[reading] = reading
    let reading = reading + 1
    let step = step + 1
  end
  delete all

  let cycle = cycle + 1
  if cycle lt cycles
    let target = tfirst_c + cycle*tcycle_c - thalf_c/2
    stop when time > $&target
    resume
  end
end

* second passes
* a carry code whose top plate lands more than 2 lsb of input from vcm (a broken array) is read
* again on a sample of its own at the input level that its reading implies, because the plate's
* load is not linear far from vcm
let lsb = vref_c/256
let gain = ((top_read[16] - refp_read[16]) - (top_read[18] - refp_read[18]))/(vin_read[18] - vin_read[16])
let latest = vector(16)
let sample_at = vector(16)*0
let entry = 0
while entry < 16
  let sample_at[entry] = levels[floor(entry/2)]*lsb
  let entry = entry + 1
end
let pass = 0
while pass < passes
  let entry = 0
  while entry < 16
    let where = latest[entry]
    let shift = (top_read[where] - refp_read[where])/gain
    if abs(shift) gt 2*lsb
      delete all
      let target = tfirst_c + cycle*tcycle_c - thalf_c/2
      stop when time > $&target
      resume

      let value = codes[entry]
      alter vcode_a dc = $&value
      alter vcode_b dc = $&value
      let sample_at[entry] = sample_at[entry] + shift
      let value = sample_at[entry]
      alter vvin dc = $&value

      delete all
      let target = tfirst_c + cycle*tcycle_c + 2*thalf_c + tread_c
      stop when time > $&target
      resume
      let last = length(time) - 1
      let before = time[last-1]
      let after = time[last]
      if (before gt target + 1e-12) | (after lt target)
        let unbracketed = unbracketed + 1
      end
      let share = (target - before)/(after - before)
      let trace = v(xdut.top)
      let top_read[reading] = trace[last-1] + share*(trace[last] - trace[last-1])
      let trace = v(xdut.refp)
      let refp_read[reading] = trace[last-1] + share*(trace[last] - trace[last-1])
      let trace = v(vin)
      let vin_read[reading] = trace[last-1] + share*(trace[last] - trace[last-1])
      let trace = v(vref)
      let vref_read[reading] = trace[last-1] + share*(trace[last] - trace[last-1])
      let stamps[reading] = target
      let row_code[reading] = codes[entry]
      let row_entry[reading] = entry
      let latest[entry] = reading
      let reading = reading + 1
      let cycle = cycle + 1
    end
    let entry = entry + 1
  end
  let pass = pass + 1
end

if unbracketed gt 0
  echo "weights deck: $&unbracketed read times fell outside their time points"
  quit 1
end

setplot new
let last = reading - 1
let time = stamps[0,$&last]
let entry = row_entry[0,$&last]
let code = row_code[0,$&last]
let vin_v = vin_read[0,$&last]
let vref_v = vref_read[0,$&last]
let top_v = top_read[0,$&last]
let refp_v = refp_read[0,$&last]
setscale time
set wr_singlescale
set wr_vecnames
wrdata weights.dat entry code vin_v vref_v top_v refp_v
.endc
.end
