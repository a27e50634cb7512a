reference wake-up after enable
.include ../analog/reference.spice
.include ../analog/core.spice
.include ../analog/dac.spice

.param ten=50u

* supply ramped from zero with enable low, so that no operating point is needed
vdd vdd 0 pwl(0 0 20u {vdd})
ven enable 0 pwl(0 0 {ten} 0 {ten+50n} {vdd})
ren enable en 10k

xref vdd 0 en isrc_core isnk_core isrc_dac isnk_dac reference

* loads: the core and the dac, idle as sar_ctrl holds them before the first cycle
vmsc isrc_core srccore 0
vmsd isrc_dac srcdac 0
vmkc snkcore isnk_core 0
vmkd snkdac isnk_dac 0
vplate plate 0 {vdd/2}
xcore vdd 0 vdd plate plate cmp srccore snkcore core
ccmp cmp 0 10f
xdac vdd 0 vdd plate vdd 0 0 0 0 0 0 0 0 0 top refp srcdac snkdac dac

.control
set num_threads=1
save i(vdd) i(vmsc) i(vmsd) i(vmkc) i(vmkd)
tran 0.1u 1.05m 0 0.5u uic

* settling is taken as the last sample outside the 5% band, the later of the two core currents
let ten = 50u
let icore = i(vmsc)
let final = icore[length(icore)-1]
let outside = (abs(icore/final - 1) gt 0.05) * (time gt ten)
let isink = i(vmkc)
let final_sink = isink[length(isink)-1]
let outside_sink = (abs(isink/final_sink - 1) gt 0.05) * (time gt ten)
let outside = outside + outside_sink
let settle = (vecmax((outside gt 0)*time) - ten)*1e6
if settle < 0
  let settle = 0
end
let current_na = final*1e9
let isnk_core_na = i(vmkc)[length(icore)-1]*1e9
let isrc_dac_na = i(vmsd)[length(icore)-1]*1e9
let isnk_dac_na = i(vmkd)[length(icore)-1]*1e9
let vdd_na = -i(vdd)[length(icore)-1]*1e9
echo "settle_us = $&settle"
echo "current_na = $&current_na"
echo "isnk_core_na = $&isnk_core_na"
echo "isrc_dac_na = $&isrc_dac_na"
echo "isnk_dac_na = $&isnk_dac_na"
echo "vdd_na = $&vdd_na"

* core currents for the datasheet's wake-up plot
let isrc_core = i(vmsc)
let isnk_core = i(vmkc)
linearize isrc_core isnk_core
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat isrc_core isnk_core
.endc
.end
