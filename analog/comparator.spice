.subckt comparator VDD VSS VAAB CLKB RELEASE INP INN NBIAS CMP

* boosted latch input pair, 4 x 4u/5u a side for about 1.1 mV of vt mismatch
xap1 LATCHN INP TAIL VSS sg13_hv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xap2 LATCHN INP TAIL VSS sg13_hv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xap3 LATCHN INP TAIL VSS sg13_hv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xap4 LATCHN INP TAIL VSS sg13_hv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xan1 LATCHP INN TAIL VSS sg13_hv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xan2 LATCHP INN TAIL VSS sg13_hv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xan3 LATCHP INN TAIL VSS sg13_hv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xan4 LATCHP INN TAIL VSS sg13_hv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* boosted latch tail, 30 nA
xat1 TAIL NBIAS VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat2 TAIL NBIAS VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat3 TAIL NBIAS VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat4 TAIL NBIAS VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat5 TAIL NBIAS VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xat6 TAIL NBIAS VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled load
* the load starts from zero current at release, so its mismatch reaches the input much reduced
xlp LATCHP LATCHN VAAB VAAB sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln LATCHN LATCHP VAAB VAAB sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge to VAAB
xrp LATCHP RELEASE VAAB VAAB sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn LATCHN RELEASE VAAB VAAB sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* arming detector
* each pmos sees the difference of the latch outputs, so it stays off through the common-mode
* fall and pulls ARM up only once one output sits a threshold below the other
xdp ARM LATCHN LATCHP VAAB sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn ARM LATCHP LATCHN VAAB sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xds ARM NBIAS VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdr ARM CLKB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second latch, VDD domain
xbp DECN LATCHP TAIL2 VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn DECP LATCHN TAIL2 VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbt1 TAIL2 NBIAS VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbt2 TAIL2 NBIAS VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbt3 TAIL2 NBIAS VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp DECP DECN VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcn DECN DECP VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqp DECP ARM VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqn DECN ARM VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffers
* the second latch falls at about 1 V/us, so the buffer nmos is kept weak to limit the crowbar
xsp SET DECN VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn SET DECN VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtp RESET DECP VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtn RESET DECP VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* set-reset latch
xh1p H1 RESET VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh2p HOLD HOLDB H1 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh1n HOLD RESET VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xh2n HOLD HOLDB VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg1p G1 SET VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2p HOLDB HOLD G1 VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg1n HOLDB SET VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg2n HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output driver
xop1 CMPB HOLD VDD VDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xon1 CMPB HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xop2 CMP CMPB VDD VDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xon2 CMP CMPB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* edge loads
* gate loads keep each logic edge at a few nanoseconds, because sharper ones made ngspice
* stop with a timestep too small during the decision
xllatchp VSS LATCHP VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xllatchn VSS LATCHN VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlarm VSS ARM VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldecp VSS DECP VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldecn VSS DECN VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlset VSS SET VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlreset VSS RESET VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlhold VSS HOLD VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlholdb VSS HOLDB VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcmpb VSS CMPB VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcmp VSS CMP VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
