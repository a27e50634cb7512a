.subckt reference VDD VSS EN ISRC_CORE ISNK_CORE ISRC_DAC ISNK_DAC

* enable inverter
xmei ENB EN VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnei ENB EN VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down clamps
xmoff VP EN VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnoff VN ENB VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pmos mirror, 5 nA a unit
xm3a VP VP VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm3b VP VP VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4a VN VP VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4b VN VP VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* nmos pair, 5 nA a unit, ratio 4
* long channel keeps the sink legs matched to the diode over their drain range
xm1a VN VN VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm1b VN VN VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2a VP VN VR VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2b VP VN VR VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2c VP VN VR VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2d VP VN VR VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2e VP VN VR VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2f VP VN VR VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2g VP VN VR VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2h VP VN VR VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* degeneration resistor, 3.6 Mohm
xr1 VR R1 VSS rhigh w=0.5u l=140u b=0
xr2 R1 R2 VSS rhigh w=0.5u l=140u b=0
xr3 R2 R3 VSS rhigh w=0.5u l=140u b=0
xr4 R3 R4 VSS rhigh w=0.5u l=140u b=0
xr5 R4 R5 VSS rhigh w=0.5u l=140u b=0
xr6 R5 R6 VSS rhigh w=0.5u l=140u b=0
xr7 R6 R7 VSS rhigh w=0.5u l=140u b=0
xr8 R7 VSS VSS rhigh w=0.5u l=140u b=0

* idle detector
* the pull-up is fed from vp, not vdd, so it carries under a picoampere once the loop runs
xmid IDLE VN VP VDD sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnid IDLE VN VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* power-on kick: with EN high from power-up the pull-up from VP carries only picoamperes, so
* IDLE follows the supply ramp through this capacitor and starts the injector
xcid VDD IDLE cap_cmim w=5u l=5u
xmib IDLEB IDLE VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnib IDLEB IDLE VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up injector into vn
xmk1 KICK ENB VDD VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk2 VN IDLEB KICK VDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* source outputs
xsca ISRC_CORE VP VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xscb ISRC_CORE VP VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsd ISRC_DAC VP VDD VDD sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sink outputs
* the core's diode moves with the boosted rail, so its sink is cascoded to keep that step off vn
xkca SINK_MID VN VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xkcb SINK_MID VN VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xkcc ISNK_CORE VCAS SINK_MID VSS sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xkd ISNK_DAC VN VSS VSS sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascode bias, about 2.5 nA
* the narrow long diode sets vcas about 0.15 V above vn
* the hold capacitor is small enough to charge within 30 us at ss 0.9 V 0 C
xmcb VCAS VP VDD VDD sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xncb VCAS VCAS VSS VSS sg13_hv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xccb VCAS VSS cap_cmim w=6u l=6u

.ends reference
