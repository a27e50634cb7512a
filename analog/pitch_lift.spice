.include reference.spice
.include core.spice
.include dac.spice

.subckt pitch_lift VDD VSS VREF VIN EN CMP_CLKB SMP_CLKB HIZ B7 B6 B5 B4 B3 B2 B1 B0 CMP

xreference VDD VSS EN ISRC_CORE ISNK_CORE ISRC_DAC ISNK_DAC reference

* reference plate on the positive input, so CMP high keeps the trial bit
xcore VDD VSS CMP_CLKB REFP TOP CMP ISRC_CORE ISNK_CORE core

xdac VDD VSS VREF VIN SMP_CLKB HIZ B7 B6 B5 B4 B3 B2 B1 B0 TOP REFP ISRC_DAC ISNK_DAC dac

* estimated wire loads between blocks
ctop_route TOP VSS 10f
crefp_route REFP VSS 10f
cisrc_core ISRC_CORE VSS 5f
cisnk_core ISNK_CORE VSS 5f
cisrc_dac ISRC_DAC VSS 5f
cisnk_dac ISNK_DAC VSS 5f

.ends pitch_lift
