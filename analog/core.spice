.include booster.spice
.include shifter.spice
.include comparator.spice

.subckt core VDD VSS CMP_CLKB INP INN CMP ISRC_CORE ISNK_CORE

xbooster VDD VSS CMP_CLKB VAAB VRST BOOT booster tile=70u

* nmos bias, 5 nA a unit
xnb1 ISRC_CORE ISRC_CORE VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb2 ISRC_CORE ISRC_CORE VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VAAB-referred bias, 5 nA a unit
* the capacitor holds the gates to VAAB, so the mirrors keep their current through the boost
xpb1 ISNK_CORE ISNK_CORE VAAB VAAB sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2 ISNK_CORE ISNK_CORE VAAB VAAB sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xch ISNK_CORE VAAB cap_cmim w=5u l=5u

xshifter VAAB VSS INP INN SHIFTP SHIFTN ISNK_CORE shifter
xcomparator VDD VSS VAAB CMP_CLKB RELEASE SHIFTP SHIFTN ISRC_CORE CMP comparator

* precharge release delay
* RAMP is charged at 5 nA once the clock falls and is cleared at once when it rises
xrs RAMPS ISNK_CORE VAAB VAAB sg13_hv_pmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrg RAMP CMP_CLKB RAMPS VAAB sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrc RAMP CMP_CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcr RAMP VSS cap_cmim w=3.7u l=3.7u

* starved first stage, then snap
* the first stage draws at most one 5 nA unit while RAMP crosses its threshold, and RELEASE
* bypasses that unit as it rises, so the precharge turns off within a microsecond. The
* feedback devices are long, xi1f at 16 um, because a faster snap made ngspice stop with a
* timestep too small in whole-converter runs.
xi1p RAMPB RAMP VAAB VAAB sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1n RAMPB RAMP I1S VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1s I1S ISRC_CORE VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1f I1S RELEASE VSS VSS sg13_hv_nmos w=0.3u l=16u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2p RELEASE RAMPB VAAB VAAB sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2n RELEASE RAMPB VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* edge loads
xlrampb VSS RAMPB VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlrelease VSS RELEASE VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends core
