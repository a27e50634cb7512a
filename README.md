# pitch-lift

pitch-lift is an 8-bit, 1 kS/s successive-approximation ADC macro for an implantable sensing chip on IHP SG13G2.
It runs from a 1.0 V cell (0.9 to 1.1 V, 0 to 70 C) and is built from sg13_hv thick-oxide devices for their low
leakage. Their threshold is close to the supply, so the comparator and the sampling switches run from rails that
are boosted to about twice the supply once in every clock cycle that needs them, after the supply boosted
comparator (SBC) paper, Sections 2 and 3.

```
            VDD  VREF                                      CLK  EN
             |    |                                         |    |
  VIN ---> +-------------------+  TOP, REFP  +-----------+  CMP  +----------+ ---> DOUT[7:0]
           | dac               |------------>| core      |------>| sar_ctrl | ---> DRDY
           | cap_cmim array,   |             | booster,  |       | (RTL)    |
           | sampling booster, |<-- SMP_CLKB | shifters, |<------|          |
           | VCM followers     |<-- HIZ, B7..B0 latches  | CMP_CLKB          |
           +-------------------+             +-----------+       +----------+
                     ^ bias currents ^
                     +--- reference --+ (beta multiplier, start-up, EN power-down)
```

The input is sampled on the bottom plates of a binary array of 256 unit capacitors while the top plate and a
reference plate of equal size sit at VCM. sar_ctrl then searches the code from bit 7 to bit 0, one comparison per
clock, and loads DOUT with a one-clock DRDY pulse 10 clocks after the sample. One conversion takes 16 clocks of the
16 kHz clock.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.9 to 1.1 V cell, ground and substrate |
| VREF | supply | ratiometric DAC reference, equal to VDD |
| VIN | input | converter input, 0 to VREF |
| CLK | input | 16 kHz clock |
| EN | input | enable; low powers the analog part down and resets sar_ctrl |
| DOUT[7:0] | output | last code, valid while DRDY is high and held until the next |
| DRDY | output | high for one clock when DOUT is loaded |

EN must be taken low once after VDD is valid, before DOUT and DRDY are used. sar_ctrl has no power-on reset of its
own, so after a supply ramp with EN high its registers start in a random state. The first code is loaded on the
19th falling clock edge after EN rises (18 to 19 clocks, at most 1.1875 ms at 16 kHz).

## Results

The table is `spec/table.md` of the `signoff run signoff/pitch_lift.toml` that `.ci/run` made on a clean clone
of commit 36b9cb2 (2026-12-26, verdict SIGNOFF PASS; `signoff/core.toml`, `signoff/dac.toml` and
`signoff/reference.toml` gave SIGNOFF PASS in the same run, which took 19 min 23 s on 8 cores and 130 CPU-minutes).
In every bench the reference, the core and the dac are their extractions from layout/reference.tcl, layout/core.tcl
and layout/dac.tcl, so signoff reports the rows of the SPICE benches as met on the configured netlists. The model,
logic and flow rows come from the project's own command benches. The rows after the flow's are the project's own:
the budgets of the boosted rail, the offset at the slow and fast corners, the dac's DNL, INL and missing codes from
its measured group weights, the enable cut on transistors and the comparator noise, an estimate from .noise. The
[datasheet](doc/datasheet.rst) gives the same run's figures as minimum, typical and maximum over the corners, the
power of each block and the plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code error, sixteen DC inputs from 0.1 to 0.9 V, transistors | at most 1 | 1 | LSB | tt_1v0_27c | 1 | 1 | met |
| Code error, sixteen DC inputs from 0.1 to 0.9 V, transistors with the extracted core | at most 2 | 1 | LSB | tt_1v0_27c | 1 | 1 | met |
| Code reversals over the sixteen rising inputs, transistors with the extracted core | at most 0 | 0 |  | tt_1v0_27c | 0 | 0 | met |
| First valid code after enable rises, transistors | at most 1.5 | 1.181 | ms | tt_1v0_27c | 1.181 | 1.181 | met |
| Average power from VDD and VREF at 1 kS/s, logic excluded, transistors | at most 300 | 161.58 | nW | tt_1v0_27c | 161.58 | 161.58 | met |
| Code error at a 0.85 V supply and reference, transistors | at most 1 | 1 | LSB | tt_1v0_27c vdd=0.85 vref=0.85 | 1 | 1 | met (stretch) |
| Reference current within 5% of its final value after enable rises, transistors | at most 300 | 72.121 | us | ss_0v9_0c | 16.836 | 72.121 | met |
| Reference current error 300 us after a 1 ms supply ramp with enable high, transistors | at most 5 | 3.2715e-05 | % | tt_1v0_27c | 2.5418e-06 | 3.2715e-05 | met |
| Analog current from VDD and VREF with enable low, transistors | at most 5 | 0.23629 | nA | ff_1v1_70c | 0.0013486 | 0.23629 | met |
| Wrong decisions on a 2 mV input, common mode 0.2 to 0.8 V, extracted core | at most 0 | 0 |  | tt_1v0_27c vcm=0.2 vid=-0.002 | 0 | 0 | met |
| Decision time on a 2 mV input from the clock edge, common mode 0.2 to 0.8 V, extracted core | at most 30 | 22.003 | us | ss_0v9_0c vcm=0.2 vid=0.002 | 11.393 | 22.003 | met |
| Input offset sigma, untrimmed, typical mismatch, extracted core | at most 3 | 1.6574 | mV | tt_1v0_27c vcm=0.5, sigma of 30 samples | 1.6574 | 1.6574 | met |
| Largest code difference between the model and the transistors, sixteen DC inputs | at most 1 | 1 | LSB | tt_1v0_27c | 1 | 1 | met |
| SNDR of the model for a slow full-scale sine | at least 46 | 49.29 | dB | tt_1v0_27c | 49.29 | 49.29 | met (stretch) |
| Failed checks of the self-checking logic bench around the model | at most 0 | 0 |  | tt_1v0_27c | 0 | 0 | met |
| Outputs still unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt_1v0_27c | 0 | 0 | met |
| Routing and antenna violations of the logic after the stock OpenROAD flow | at most 0 | 0 |  | tt_1v0_27c | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 998.61 | ns | tt_1v0_27c | 998.61 | 998.61 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.1201 | ns | tt_1v0_27c | 0.1201 | 0.1201 | met |
| Boosted rail at the decision, 15 us after each boost, lowest of eight boosts, transistors (project budget) | at least 1.7 | 1.7473 | V | ss_0v9_0c | 1.7473 | 2.0634 | met |
| Highest boosted rail over eight boosts, transistors (project reliability budget) | at most 2.2 | 2.1781 | V | ff_1v1_70c | 1.7854 | 2.1781 | met |
| Input offset sigma, untrimmed, typical mismatch, extracted core, slow corner (project row) | at most 3 | 1.0066 | mV | ss_0v9_0c vcm=0.5, sigma of 15 samples | 1.0066 | 1.0066 | met |
| Input offset sigma, untrimmed, typical mismatch, extracted core, fast corner (project row) | at most 3 | 0.92472 | mV | ff_1v1_70c vcm=0.5, sigma of 15 samples | 0.92472 | 0.92472 | met |
| Worst DNL magnitude from the measured group weights, no mismatch (project row) | at most 0.5 | 0.12222 | LSB | ff_1v1_70c | 0.10146 | 0.12222 | met |
| Worst INL magnitude from the measured group weights, no mismatch (project row) | at most 0.5 | 0.090138 | LSB | ff_1v1_70c | 0.075194 | 0.090138 | met |
| Missing codes from the measured group weights, no mismatch (project row) | at most 0 | 0 |  | tt_1v0_27c | 0 | 0 | met |
| Worst DNL magnitude from the measured group weights, typical mismatch, every sample (project row) | at most 0.5 | 0.19549 | LSB | tt_1v0_27c sample 3 | 0.056824 | 0.19549 | met |
| Worst INL magnitude from the measured group weights, typical mismatch, every sample (project row) | at most 0.5 | 0.1334 | LSB | tt_1v0_27c sample 28 | 0.064382 | 0.1334 | met |
| Missing codes from the measured group weights, typical mismatch, every sample (project row) | at most 0 | 0 |  | tt_1v0_27c sample 1 | 0 | 0 | met |
| DRDY pulses from a conversion cut by enable falling in cycle 8, transistors (project row) | at most 0 | 0 |  | tt_1v0_27c | 0 | 0 | met |
| Code error of the first conversion after enable returns, transistors (project row) | at most 1 | 0 | LSB | tt_1v0_27c | 0 | 0 | met |
| Comparator input-referred rms noise, an estimate from .noise on the schematic shifter and latch at the corner's release values (project budget) | at most 500 | 192 | uV | ff_1v1_70c | 147.08 | 192 | met |

## Logic

sar_ctrl goes through the kit's stock OpenROAD flow. The kit's standard-cell libraries are characterised at
1.08 V and above, while the logic runs from VDD at 0.9 to 1.1 V, so the flow's setup and hold slack are taken with
the slow library at 1.08 V and the fast one at 1.32 V. `make gate-level` stands in at 0.9 V: it runs the routed
netlist as transistors in ngspice at ss, 0.9 V, 0 C and compares every output at every falling clock edge with
the RTL. The flow's bench also prints the routed cells' leakage with EN low at ff, 1.1 V, 70 C
(`logic_leakage_na`, 727 nA in the run above), which the specification's power and standby rows leave out.

## Layout

The comparator core (booster with its four 70 um cap_cmim tiles, bias, release delay, shifters, boosted latch and
its back end) is drawn by one Magic script, `layout/core.tcl`, with the kit's device generators. It measures
143.2 x 168.0 um (24,051 um2). The booster, bias, release delay and output logic lie in rows under the lower tiles,
and the front end stands above them, mirrored about the axis of the boosted latch pair. A Metal4 sheet on VSS lies
between the devices and the tiles' bottom plates (BOOT). The pair and its tail sit in a closed p+ ring. The latch,
the shifter current sources and the followers sit in a p+ ring inside an n-well ring on VDD, with p+ strips
between the VAAB well and the follower wells. The shifter followers, the pair and the shifter current sources are
common-centroid with dummies, and substrate ties lie within 13.4 um of every N+ area. Every bench that judges the
core simulates its extraction with coupling capacitances (`parasitics = "c"`).

![core layout](doc/core_layout.png)

`signoff/core.toml` checks the core alone: the kit's DRC, LVS, extraction, `decision_correct` on the extracted
netlist at every corner, and two planted faults (tests/faults/). `layout/rules.py` measures the latch-up tie
distance (LU.b) and the wide-metal spacing rules on the GDS by itself. `layout/balance.py` reads the extracted
core and compares the coupling of LATCHP with LATCHN, and of SHIFTP with SHIFTN, to each neighbour net (the
partner of a mirrored neighbour on the other side). `make rules` runs both.

The reference is drawn by `layout/reference.tcl`. The eight rhigh segments of the degeneration resistor lie in
one bank of the kit's generator along the bottom edge, inside its own substrate ring. Above it the multiplier pair
is one row, common-centroid with dummies at both ends (B B A B B B B A B B), then a row of the sinks, the cascode,
its bias diode and the small nmos devices, and at the top the pmos mirror row, centred on the dac's source
(sca m3a m4a sd m4b m3b scb) with dummies, in one well with its tap. Each row carries its source and drain nets on
Metal3 below it and its gate nets on Metal3 above it, and every net reaches its own Metal2 trunk at the right,
where the ports leave at the top edge. The rows end beside the trunks, so that the idle detector's nets stay
short. A 5 x 5 um cap_cmim from VDD to IDLE over the trunks lifts the idle detector with the supply ramp, so
the loop starts on its own with EN high. The block measures 142.9 x 85.4 um (12,204 um2). Magic writes rhigh without nSD and EXTBlock, so
`layout/rhigh_marks.py` adds both layers to the GDS. `signoff/reference.toml` checks the reference alone: DRC,
LVS, extraction and the unit current into the dac's diode 2 ms after a 1 ms supply ramp with EN high, at every
corner.

![reference layout](doc/reference_layout.png)

The dac is drawn by `layout/dac.tcl`. Its 256 array units and 256 reference-plate units of 2 x 2 um lie in one
array of 16 rows by 32 columns at a 3.6 um pitch, inside a ring of 100 dummy units. Pairs of array rows alternate
with pairs of reference rows, and each pair of rows shares one TopMetal1 strip, so the top plates form two combs
(TOP from a spine on the left, REFP from one on the right). Every group of two units or more is symmetric about
the centre of the array: the 128-unit and 64-unit groups fill whole rows, and the groups of 32 units down to 2
units share two rows that mirror each other, where bit 0 and the terminating unit take mirrored places at
opposite ends. Each unit drops its Metal5 bottom plate to its group's Metal4 line under the row, and the lines
leave the array on Metal2 under a Metal4 VSS ring that also lies under the dummies. Both plates of every dummy
are on VSS, so LVS drops them. The slices, rail switches, plate switches, VCM bias and followers lie in an nmos
row and a pmos row below the array, and the sampling booster's four 24 um tiles beside them. The block measures
about 215 x 112 um (24,069 um2).

![dac layout](doc/dac_layout.png)

`signoff/dac.toml` checks the dac alone: DRC, LVS, extraction and the DNL from the weights bench on the extracted
dac at every corner. The extraction, not LVS, tells a 127-unit group from a 128-unit one, because LVS merges
parallel capacitors.

## Repository

| Folder | Contents |
|---|---|
| analog/ | one SPICE subcircuit a block: reference, booster, shifter, comparator, core, dac, and the top level pitch_lift |
| layout/ | the Magic scripts of the core, the dac and the reference, the drawing primitives that the dac and the reference share, the rhigh marker step, the rule and balance measurements and the layout plot |
| rtl/ | sar_ctrl in SystemVerilog |
| model/ | the real-number model of the analog top level in SystemVerilog |
| tb/ | the d_cosim wrapper of sar_ctrl, the Icarus tests of sar_ctrl (enable, random start, reset), the self-checking logic bench around the model, the model's conversion and law testbenches, and the RTL side of the gate-level run |
| flow/ | the stock OpenROAD flow configuration of sar_ctrl, its constraints, its run script and the gate-level run of the routed netlist |
| benches/ | ngspice decks of the sign-off benches, the model bench, and the configurations of the crossing and offset records and of the ideal-array test |
| measure/ | measurements of the benches (Python with NumPy) |
| tests/ | pytest cases; synthetic inputs in tests/cases/ with their generators, deliberate-bug patches in tests/faults/ |
| signoff/ | the sign-off configurations of the core, the dac and the whole macro, the copies of the locked limits, the dac's own limits and the pending list |
| doc/ | datasheet, design review table, design failure notes, crossing record, plots and their generators |

## Tools

The sign-off is `signoff`, a tool this project needs and does not contain. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.
The checks also need ngspice 45 with its `vlnggen` script, Verilator, Icarus Verilog, Magic, the OpenROAD flow
scripts under `$FLOW_HOME` with their ihp-sg13g2 platform, Python 3 with NumPy, pytest and the `klayout` module,
and the IHP SG13G2 kit under `$PDK_ROOT`.

A typical conversion (sixteen inputs at tt, 1.0 V, 27 C, about 4 minutes on one thread):

    make conversion

The model against the transistors at one corner (`CORNER=ss_0v9_0c` for another), the logic bench with the reset
test, and the logic flow:

    make model
    make logic
    make flow

The weights deck on the dac at one corner, which gives the group weights, DNL, INL and missing codes:

    signoff sim signoff/pitch_lift.toml weights --corner tt_1v0_27c --samples 0

The tests (pytest, the rule measurements on the core, the weights deck on an ideal array at the three corners,
then both sign-off configurations one after the other; about 18 minutes and 120 CPU-minutes on 8 cores in
the run above):

    make check

Records that CI does not run: `make crossings` (each block's shortest bench at seven crossings of process, supply,
temperature and passives, written to doc/crossings.rst), `make conversion-shifted` (the conversion at ss_0v9_0c
with four input sets), `make offset-shifter-sources` (offset with mismatch on the shifter current sources alone),
and `make gate-level` (the routed sar_ctrl on the kit's standard-cell transistors at ss, 0.9 V, 0 C against the
RTL, about 7 minutes, which ngspice does not finish reliably; see `signoff/pending`).
`make datasheet RUN_NAME='...'` writes the datasheet's tables and plots from a whole run of
`signoff/pitch_lift.toml` in `build/signoff/pitch_lift`; it installs matplotlib from doc/requirements.txt into a
virtual environment under build/.
