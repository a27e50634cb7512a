pitch-lift comparator booster, eight boosted phases of a conversion
.include ../analog/reference.spice
.include ../analog/core.spice

* supply ramped from zero, so no operating point is needed
vvdd vdd 0 pwl(0 0 20u {vdd})
ven en_src 0 pwl(0 0 30u 0 30.01u {vdd})
ren en_src en 5k
xreference vdd 0 en isrc_core isnk_core isrc_dac isnk_dac reference

* the dac's share of the reference, as its diodes load it
xdac_src isrc_dac isrc_dac 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xdac_snk isnk_dac isnk_dac vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* plates at 0.5 v, 10 mV apart, behind the dac's capacitance
vinp inp_src 0 0.51
vinn inn_src 0 0.5
rinp inp_src inp 100k
rinn inn_src inn 100k
cinp inp 0 1.6p
cinn inn 0 1.6p

* cycles 2 to 9 of a conversion, after the reference has settled
vclkb clkb_src 0 pulse({vdd} 0 500u 20n 20n 31.23u 62.5u)
rclkb clkb_src clkb 5k

xcore vdd 0 clkb inp inn cmp isrc_core isnk_core core
ccmp cmp 0 5f

.control
set num_threads=1
save v(xcore.vaab) v(clkb) v(vdd)
tran 0.1u 1000u 0 0.1u uic
let vaab_v = v(xcore.vaab)
let clkb_v = v(clkb)
let vdd_v = v(vdd)
linearize vaab_v clkb_v vdd_v
set wr_singlescale
set wr_vecnames
wrdata booster.dat vaab_v clkb_v vdd_v
.endc
.end
