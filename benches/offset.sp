core input offset by binary search on the boosted latch's decision
.include ../analog/reference.spice
.include ../analog/core.spice

.param vcm=0.5
.param search_steps=8 search_span=15m
.param tfirst=130u tperiod=62.5u thalf=31.25u tedge=5n
* maximum timestep of 40 ns, 20 ns at the fast corner's 1.1 V, where longer steps stopped
* ngspice at the latch's decision (1 of 15 offset samples at 30 ns and at 40 ns, 4 of 15 at 50 ns)
.param tmax={vdd > 1.05 ? 20n : 40n}
.csparam vcm_c={vcm} tfirst_c={tfirst} tperiod_c={tperiod} tmax_c={tmax}
.csparam steps_c={search_steps} span_c={search_span}

* supply ramped from zero with the reference enabled, so no operating point is needed
* the reference starts on the ramp and settles within about 90 us at the slow corner, before the
* first step
vdd VDD 0 pwl(0 0 20u {vdd})
xdut VDD 0 CMP_CLKB INP INN CMP ISRC_CORE ISNK_CORE core
xreference VDD 0 VDD ISRC_CORE ISNK_CORE ISRC_DAC ISNK_DAC reference

* the dac's share of the reference, as its diodes load it
xdac_src ISRC_DAC ISRC_DAC 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xdac_snk ISNK_DAC ISNK_DAC VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* clock from a logic cell, one boost each period from tfirst
vclk CLKS 0 pulse({vdd} 0 {tfirst} {tedge} {tedge} {thalf-tedge} {tperiod})
rclk CLKS CMP_CLKB 5k

* reference and top plates through the array's source resistance
* the control section sets both sources between the stops of one transient
vinp SRCP 0 dc {vcm}
vinn SRCN 0 dc {vcm}
rinp SRCP INP 100k
rinn SRCN INN 100k
cinp INP 0 1.6p
cinn INN 0 1.6p
ccmp CMP 0 10f

.control
set num_threads=1
save v(xdut.xcomparator.LATCHP) v(xdut.xcomparator.LATCHN)

* step k decides in period k, read from the boosted latch just before precharge returns
* the latch starts each period from precharge, so no preset cycle is needed, while CMP
* would keep a step's state through an undecided one
let low = -span_c
let high = span_c
let step = 0
let steps = steps_c
let tstop = tfirst_c + steps*tperiod_c
let tnext = tfirst_c - 20e-6
stop when time > $&tnext
tran $&tmax_c $&tstop 0 $&tmax_c uic

while step lt steps
  let middle = (low + high)/2
  let positive = vcm_c + middle/2
  let negative = vcm_c - middle/2
  alter vinp dc = $&positive
  alter vinn dc = $&negative
  let tnext = tfirst_c + step*tperiod_c + 31e-6
  delete all
  stop when time > $&tnext
  resume

  let last = length(v(xdut.xcomparator.LATCHP)) - 1
  let decided = v(xdut.xcomparator.LATCHP)[last] - v(xdut.xcomparator.LATCHN)[last]
  if decided gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
  if step lt steps
    let tnext = tfirst_c + step*tperiod_c - 20e-6
    delete all
    stop when time > $&tnext
    resume
  end
end

let vos_mv = (low + high)/2*1000
echo "vos_mv = $&vos_mv"
.endc
.end
