.include booster.spice

* unit capacitor, top plate on TOP
.subckt unit TOP BOTTOM VSS
xc TOP BOTTOM cap_cmim w=2u l=2u
.ends unit

.subckt octet TOP BOTTOM VSS
xu1 TOP BOTTOM VSS unit
xu2 TOP BOTTOM VSS unit
xu3 TOP BOTTOM VSS unit
xu4 TOP BOTTOM VSS unit
xu5 TOP BOTTOM VSS unit
xu6 TOP BOTTOM VSS unit
xu7 TOP BOTTOM VSS unit
xu8 TOP BOTTOM VSS unit
.ends octet

.subckt group64 TOP BOTTOM VSS
xo1 TOP BOTTOM VSS octet
xo2 TOP BOTTOM VSS octet
xo3 TOP BOTTOM VSS octet
xo4 TOP BOTTOM VSS octet
xo5 TOP BOTTOM VSS octet
xo6 TOP BOTTOM VSS octet
xo7 TOP BOTTOM VSS octet
xo8 TOP BOTTOM VSS octet
.ends group64

* binary array, 255 weighted units and one terminating unit
.subckt array TOP D7 D6 D5 D4 D3 D2 D1 D0 DT VSS
xg7a TOP D7 VSS group64
xg7b TOP D7 VSS group64
xg6 TOP D6 VSS group64
xg5a TOP D5 VSS octet
xg5b TOP D5 VSS octet
xg5c TOP D5 VSS octet
xg5d TOP D5 VSS octet
xg4a TOP D4 VSS octet
xg4b TOP D4 VSS octet
xg3 TOP D3 VSS octet
xg2a TOP D2 VSS unit
xg2b TOP D2 VSS unit
xg2c TOP D2 VSS unit
xg2d TOP D2 VSS unit
xg1a TOP D1 VSS unit
xg1b TOP D1 VSS unit
xg0 TOP D0 VSS unit
xgt TOP DT VSS unit
.ends array

* one group: bit inverter, driver on the switched rails, sampling switch pair
.subckt slice VDD VSS VIN BIT RAIL_HIGH RAIL_LOW VRSTS SAMPLE_B DRIVE wp=0.3u ws=0.5u
xmbp bit_b BIT VDD VDD sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmbn bit_b BIT VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u

xmup DRIVE bit_b RAIL_HIGH VDD sg13_hv_pmos w={wp} l=0.4u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xmdown DRIVE bit_b RAIL_LOW VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* the nmos gate is boosted, the pmos carries the top of the range where body effect shuts the nmos
xmsn DRIVE VRSTS VIN VSS sg13_hv_nmos w={ws} l=0.45u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
xmsp DRIVE SAMPLE_B VIN VDD sg13_hv_pmos w={ws} l=0.4u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
.ends slice

.subckt dac VDD VSS VREF VIN SMP_CLKB HIZ B7 B6 B5 B4 B3 B2 B1 B0 TOP REFP ISRC_DAC ISNK_DAC

* sampling booster
* VRSTS is about 2 VDD while SMP_CLKB is low, 0 otherwise
* tiles of 24 um (3.5 pF) keep the droop from the bias branch under 0.1 V over the phase
xboost VDD VSS SMP_CLKB VAABS VRSTS BOOTS booster tile=24u

* pmos partner gate
* taken from VRSTS rather than SMP_CLKB, so the bottom plates open only after the top plate
xmip sample_b VRSTS VDD VDD sg13_hv_pmos w=0.3u l=0.4u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmin sample_b VRSTS VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* driver rails, open while HIZ is high
* the low rail turns on late and slowly: a plate whose pull-up is not yet holding lets TOP follow
* the falling groups below VSS, where the top plate switch leaks charge from vcm
xmhp hiz_b HIZ VDD VDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmhn hiz_b HIZ VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmrh rail_high HIZ VREF VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmrl rail_low hiz_b VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* capacitor arrays, 256 units on each plate
xarray TOP drive7 drive6 drive5 drive4 drive3 drive2 drive1 drive0 drive_term VSS array
xrefa REFP VSS VSS group64
xrefb REFP VSS VSS group64
xrefc REFP VSS VSS group64
xrefd REFP VSS VSS group64

* group drivers and sampling switches
xs7 VDD VSS VIN B7 rail_high rail_low VRSTS sample_b drive7 slice wp=0.6u ws=1u
xs6 VDD VSS VIN B6 rail_high rail_low VRSTS sample_b drive6 slice wp=0.6u ws=1u
xs5 VDD VSS VIN B5 rail_high rail_low VRSTS sample_b drive5 slice
xs4 VDD VSS VIN B4 rail_high rail_low VRSTS sample_b drive4 slice
xs3 VDD VSS VIN B3 rail_high rail_low VRSTS sample_b drive3 slice
xs2 VDD VSS VIN B2 rail_high rail_low VRSTS sample_b drive2 slice
xs1 VDD VSS VIN B1 rail_high rail_low VRSTS sample_b drive1 slice
xs0 VDD VSS VIN B0 rail_high rail_low VRSTS sample_b drive0 slice

* terminating unit, always on the low rail
xmtn drive_term VDD rail_low VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
xmtsn drive_term VRSTS VIN VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmtsp drive_term sample_b VIN VDD sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* plate switches to vcm, matched
* 1 um long to cut conduction while TOP sits below VSS near full scale
xmtop TOP VRSTS vcm VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmref REFP VRSTS vcm VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* vcm bias
* the nmos follower gate sits one vgs above vcm, about 1.35 V at ss 0.9 V 0 C,
* so its current source runs from the boosted rail and holds it only while sampling
xmsnk ISNK_DAC ISNK_DAC VAABS VAABS sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmcs bias_n ISNK_DAC VAABS VAABS sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmnr bias_n bias_n replica VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
* vcm is one pmos vsg at 5 nA with the gate at VSS, 0.42 to 0.64 V over corners
xmpr VSS VSS replica replica sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u
* sourced bias ends in its diode, the level needs only the boosted branch
xmsrc ISRC_DAC ISRC_DAC VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* follower pair, twice the replica
* the pmos gate follows sample_b, so the pair is off outside sampling and vcm floats
xmnfa VDD bias_n vcm VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmnfb VDD bias_n vcm VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmpfa VSS sample_b vcm vcm sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmpfb VSS sample_b vcm vcm sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.7u pd=4.7u

.ends dac
