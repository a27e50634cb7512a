pitch-lift dac and sar_ctrl, two conversions of 0.9 V then 0.1 V
.include ../analog/pitch_lift.spice
.include sar_ctrl.inc

* supplies, ramped from zero so that no operating point is needed
vvdd vdd 0 pwl(0 0 20u {vdd})
vvref vref 0 pwl(0 0 20u {vref})

* clock and enable, 16 khz with 10 ns edges
vclk clk 0 pulse(0 {vdd} 0 10n 10n 31.24u 62.5u)
ven en_src 0 pwl(0 0 100u 0 100.01u {vdd})
ren en_src en 5k

* 0.1 v right after a full-scale sample is the hardest step for the plates
vvin vin_src 0 pwl(0 0.9 1300u 0.9 1301u 0.1)
rvin vin_src vin 1k

xdut vdd 0 vref vin en cmp_clkb smp_clkb hiz b7 b6 b5 b4 b3 b2 b1 b0 cmp pitch_lift
ccmp_load cmp 0 10f

* more newton iterations at a time point before its step is cut
.option itl4=100

xlogic cmp en clk cmp_clkb smp_clkb hiz b7 b6 b5 b4 b3 b2 b1 b0 o7 o6 o5 o4 o3 o2 o1 o0 drdy sar_ctrl_logic

.control
set num_threads=1
save v(en) v(vin) v(smp_clkb) v(drdy) v(o7) v(o6) v(o5) v(o4) v(o3) v(o2) v(o1) v(o0)
+ v(xdut.top) v(xdut.refp) i(vvdd) i(vvref) v(vdd) v(vref)
tran 1u 2.3m 0 5u uic
let q_vdd = integ(-i(vvdd))
let q_vref = integ(-i(vvref))
let en_v = v(en)
let vin_v = v(vin)
let smp_clkb_v = v(smp_clkb)
let drdy_v = v(drdy)
let top_v = v(xdut.top)
let refp_v = v(xdut.refp)
let vdd_v = v(vdd)
let vref_v = v(vref)
let d7 = v(o7)
let d6 = v(o6)
let d5 = v(o5)
let d4 = v(o4)
let d3 = v(o3)
let d2 = v(o2)
let d1 = v(o1)
let d0 = v(o0)
linearize en_v vin_v smp_clkb_v drdy_v top_v refp_v vdd_v vref_v q_vdd q_vref d7 d6 d5 d4 d3 d2 d1 d0
set wr_singlescale
set wr_vecnames
wrdata conversion.dat en_v vin_v smp_clkb_v drdy_v top_v refp_v vdd_v vref_v q_vdd q_vref d7 d6 d5 d4 d3 d2 d1 d0
.endc
.end
