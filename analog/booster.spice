* tile is the side of each of the four boosting tiles: 70 um (29 pF) for the comparator, 24 um for sampling
.subckt booster VDD VSS CLKB VAAB VRST BOT tile=70u

* bottom-plate driver
* slow enough (0.3 to 1 us into the tiles) that VRST is up before the plate lifts VAAB
xmpd BOT CLKB VDD VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmnd BOT CLKB VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* recharge switch, bulk on VAAB
* w/l 4/0.45 refills a 3% droop of 30 pF in well under a microsecond at ss 0.9 V
xmch VAAB VRST VDD VAAB sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* boosted reset inverter in the VAAB domain
* pull-up kept long: it fights the pull-down while VAAB is still high at the end of a boost
xmrp VRST CLKB VAAB VAAB sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmrn VRST CLKB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* boosting capacitor, plate on the driver side
xc1 VAAB BOT cap_cmim w={tile} l={tile}
xc2 VAAB BOT cap_cmim w={tile} l={tile}
xc3 VAAB BOT cap_cmim w={tile} l={tile}
xc4 VAAB BOT cap_cmim w={tile} l={tile}

.ends booster
