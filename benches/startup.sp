reference start-up on a supply ramp
.include ../analog/reference.spice
.include ../analog/core.spice
.include ../analog/dac.spice

vdd vdd 0 pwl(0 0 1m {vdd})
ren vdd en 10k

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
save i(vmsc) i(vmkc)
tran 0.1u 3m 0 1u

let icore = i(vmsc)
let final = icore[length(icore)-1]
meas tran early find i(vmsc) at=1.3m
let error_pct = 100*abs(early/final - 1)
let current_na = final*1e9
let isnk_core_na = i(vmkc)[length(icore)-1]*1e9
echo "error_pct = $&error_pct"
echo "current_na = $&current_na"
echo "isnk_core_na = $&isnk_core_na"
.endc
.end
