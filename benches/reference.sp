reference output currents into their consumers' diodes after a slow supply ramp
.include ../analog/reference.spice

* 1 ms supply ramp with enable high, so that the loop must start on its own
vdd vdd 0 pwl(0 0 1m {vdd})
ren vdd en 10k

xref vdd 0 en isrc_core isnk_core isrc_dac isnk_dac reference

* loads: the diodes of the core and the dac, the core's boosted rail idle at vdd
vmsc isrc_core srccore 0
vmkc snkcore isnk_core 0
vmsd isrc_dac srcdac 0
vmkd snkdac isnk_dac 0
xnb1 srccore srccore 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb2 srccore srccore 0 0 sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb1 snkcore snkcore vdd vdd sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2 snkcore snkcore vdd vdd sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsrc srcdac srcdac 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmsnk snkdac snkdac vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u

.control
set num_threads=1
save i(vmsc) i(vmkc) i(vmsd) i(vmkd) i(vdd)
tran 0.1u 3m 0 1u

* the last 100 us, 2 ms after the ramp
meas tran isrc_dac avg i(vmsd) from=2.9m to=3m
meas tran isnk_dac avg i(vmkd) from=2.9m to=3m
meas tran isrc_core avg i(vmsc) from=2.9m to=3m
meas tran isnk_core avg i(vmkc) from=2.9m to=3m
meas tran ivdd avg i(vdd) from=2.9m to=3m
let unit_na = isrc_dac*1e9
let isnk_dac_na = isnk_dac*1e9
let isrc_core_na = isrc_core*1e9
let isnk_core_na = isnk_core*1e9
let vdd_na = -ivdd*1e9
echo "unit_na = $&unit_na"
echo "isnk_dac_na = $&isnk_dac_na"
echo "isrc_core_na = $&isrc_core_na"
echo "isnk_core_na = $&isnk_core_na"
echo "vdd_na = $&vdd_na"
.endc
.end
