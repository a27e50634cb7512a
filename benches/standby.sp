pitch-lift standby current, enable low with the clock running
.include ../analog/pitch_lift.spice
.include sar_ctrl.inc

* supplies ramped from zero, so that no operating point is needed
vvdd vdd 0 pwl(0 0 20u {vdd})
vvref vref 0 pwl(0 0 20u {vref})
vclk clk 0 pulse(0 {vdd} 0 10n 10n 31.24u 62.5u)
ven en 0 0
vvin vin_src 0 {vref/2}
rvin vin_src vin 1k

xdut vdd 0 vref vin en cmp_clkb smp_clkb hiz b7 b6 b5 b4 b3 b2 b1 b0 cmp pitch_lift

xlogic cmp en clk cmp_clkb smp_clkb hiz b7 b6 b5 b4 b3 b2 b1 b0 o7 o6 o5 o4 o3 o2 o1 o0 drdy sar_ctrl_logic

.control
set num_threads=1
save i(vvdd) i(vvref) v(cmp_clkb) v(smp_clkb)
tran 1u 3m 0 5u uic
* the last 16 clocks, after the floating nodes have settled
meas tran ivdd avg i(vvdd) from=2m to=3m
meas tran ivref avg i(vvref) from=2m to=3m
meas tran clkb_min min v(cmp_clkb) from=2m to=3m
let current = -(ivdd + ivref) * 1e9
echo "current_na = $&current"
echo "cmp_clkb_min_v = $&clkb_min"
.endc
.end
