.subckt shifter VAAB VSS INP INN OUTP OUTN PBIAS

* input followers, each pair of units in its own well with the bulk on the output
* 2 x 4u/4u a side keeps the pair's vt mismatch near 1.1 mV
xfp1 VSS INP OUTP OUTP sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfp2 VSS INP OUTP OUTP sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfn1 VSS INN OUTN OUTN sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfn2 VSS INN OUTN OUTN sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* current sources, 15 nA a side from PBIAS, four units of 3.75 nA a side
* four units a side so that the two sides can share one centroid. Each unit is 1u/26.5u, so
* the four of a side carry the 15 nA of the former three 1u/20u units within 0.2% at tt, ss
* and ff, with more gate area than those three for a smaller mismatch at the output
xsp1 OUTP PBIAS VAAB VAAB sg13_hv_pmos w=1u l=26.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp2 OUTP PBIAS VAAB VAAB sg13_hv_pmos w=1u l=26.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp3 OUTP PBIAS VAAB VAAB sg13_hv_pmos w=1u l=26.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp4 OUTP PBIAS VAAB VAAB sg13_hv_pmos w=1u l=26.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn1 OUTN PBIAS VAAB VAAB sg13_hv_pmos w=1u l=26.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn2 OUTN PBIAS VAAB VAAB sg13_hv_pmos w=1u l=26.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn3 OUTN PBIAS VAAB VAAB sg13_hv_pmos w=1u l=26.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsn4 OUTN PBIAS VAAB VAAB sg13_hv_pmos w=1u l=26.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends shifter
