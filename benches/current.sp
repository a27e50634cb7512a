pitch-lift supply current with enable low, then converting at 1 ks/s, by block
.include ../analog/reference.spice
.include ../analog/core.spice
.include ../analog/dac.spice
.include sar_ctrl.inc

.param ten=1.2m
.csparam ten_c={ten} vdd_c={vdd}

* supplies ramped from zero, so that no operating point is needed
vvdd vdd 0 pwl(0 0 20u {vdd})
vvref vref 0 pwl(0 0 20u {vref})
vclk clk 0 pulse(0 {vdd} 0 10n 10n 31.24u 62.5u)
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
ren en_src en 5k
vvin vin_src 0 {vref/2+1m}
rvin vin_src vin 1k

* the blocks wired as in the top level, each from its own supply meter
vmref vdd vdd_reference 0
vmcore vdd vdd_core 0
vmdac vdd vdd_dac 0
xreference vdd_reference 0 en isrc_core isnk_core isrc_dac isnk_dac reference
xcore vdd_core 0 cmp_clkb refp top cmp isrc_core isnk_core core
xdac vdd_dac 0 vref vin smp_clkb hiz b7 b6 b5 b4 b3 b2 b1 b0 top refp isrc_dac isnk_dac dac
ctop_route top 0 10f
crefp_route refp 0 10f
cisrc_core isrc_core 0 5f
cisnk_core isnk_core 0 5f
cisrc_dac isrc_dac 0 5f
cisnk_dac isnk_dac 0 5f
ccmp_load cmp 0 10f

* more newton iterations at a time point before its step is cut
.option itl4=100

xlogic cmp en clk cmp_clkb smp_clkb hiz b7 b6 b5 b4 b3 b2 b1 b0 o7 o6 o5 o4 o3 o2 o1 o0 drdy sar_ctrl_logic

.control
set num_threads=1
save i(vvdd) i(vvref) i(vmref) i(vmcore) i(vmdac) v(drdy)
let tstop = ten_c + 2.2e-3
tran 1u $&tstop 0 5u uic

* enable low: the half millisecond before enable rises
let ten = ten_c
let toff = ten - 0.5e-3
meas tran ivdd_off avg i(vvdd) from=$&toff to=$&ten
meas tran ivref_off avg i(vvref) from=$&toff to=$&ten
let off_na = -(ivdd_off + ivref_off)*1e9

* converting: one whole conversion between the first two drdy pulses
let half = vdd_c/2
meas tran tready1 when v(drdy)=$&half rise=1
meas tran tready2 when v(drdy)=$&half rise=2
meas tran ivdd_on avg i(vvdd) from=$&tready1 to=$&tready2
meas tran ivref_on avg i(vvref) from=$&tready1 to=$&tready2
let on_na = -(ivdd_on + ivref_on)*1e9
meas tran iref_on avg i(vmref) from=$&tready1 to=$&tready2
meas tran icore_on avg i(vmcore) from=$&tready1 to=$&tready2
meas tran idac_on avg i(vmdac) from=$&tready1 to=$&tready2
let reference_na = iref_on*1e9
let core_na = icore_on*1e9
let dac_na = idac_on*1e9
let vref_na = -ivref_on*1e9
echo "idd_off_na = $&off_na"
echo "idd_on_na = $&on_na"
echo "reference_on_na = $&reference_na"
echo "core_on_na = $&core_na"
echo "dac_on_na = $&dac_na"
echo "vref_on_na = $&vref_na"
.endc
.end
