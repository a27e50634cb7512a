pitch-lift
==========

8-bit, 1 kS/s successive-approximation ADC macro, IHP SG13G2
-------------------------------------------------------------

pitch-lift converts one single-ended input between VSS and VREF into an 8-bit
code once every 16 cycles of a 16 kHz clock. It runs from a 1.0 V cell and is
built from sg13_hv thick-oxide devices, whose leakage suits an implant. Their
threshold is close to the supply, so the comparator and the sampling switches
run from rails that a supply and clock booster lifts to about twice VDD in each
clock cycle that needs them, after the supply boosted comparator (SBC) paper,
Sections 2 and 3.

The converter is a charge-redistribution SAR with bottom-plate sampling. The
input is sampled on the bottom plates of a binary array of 256 cap_cmim units
while the top plate and a reference plate of equal size are held at a common
level. Both plates are then released, the bottom plates are switched between
VSS and VREF, and the comparator compares the top plate with the reference
plate, one bit in each clock cycle. The decision depends only on charge, so
the plates' parasitic capacitance and the common level do not enter the code.

Block diagram
-------------

::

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

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Function
   * - reference
     - Self-biased beta multiplier in weak inversion with a poly resistor, a
       start-up circuit and power-down on EN. A mirror tree sends 5 nA units
       of current to the core and the dac. This block is drawn and
       extracted.
   * - core
     - Comparator core: the five-transistor booster with a 29 pF cap_cmim
       capacitor, two p-type source followers from the boosted rail VAAB, the
       boosted latch with its precharge released a few microseconds after the
       boost, a second latch in the VDD domain and a set-reset latch that
       holds the decision. This block is drawn and extracted.
   * - dac
     - 256 unit capacitors in binary groups with a terminating unit, a
       reference plate of 256 units, sampling switches driven from a second
       booster, tri-state bottom-plate drivers from VREF, and the common
       level with a follower pair that drives only while sampling. This
       block is drawn and extracted.
   * - sar_ctrl
     - Enable synchroniser, wake-up count, sequence, gating of both booster
       clocks, bit register and output register, in SystemVerilog.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 0.9 to 1.1 V cell, ground and substrate
   * - VREF
     - supply
     - ratiometric reference of the DAC, equal to VDD
   * - VIN
     - input
     - converter input, VSS to VREF
   * - CLK
     - input
     - 16 kHz clock, 50% duty cycle
   * - EN
     - input
     - enable; low powers the analog part down and resets sar_ctrl
   * - DOUT[7:0]
     - output
     - last code, valid while DRDY is high and held until the next
   * - DRDY
     - output
     - high for one clock when DOUT is loaded

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 0.9
     - 1.0
     - 1.1
     - V
   * - Reference VREF
     - VDD
     - VDD
     - VDD
     - V
   * - Input VIN
     - 0
     -
     - VREF
     - V
   * - Clock CLK
     -
     - 16
     -
     - kHz
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Source resistance at VIN
     -
     - 1
     -
     - kohm

The characterised corners are tt at 1.0 V and 27 C (tt_1v0_27c), ss with
worst-case passives at 0.9 V and 0 C (ss_0v9_0c), and ff with best-case
passives at 1.1 V and 70 C (ff_1v1_70c). The crossings table (Crossings)
records seven of the crossings that these three leave out. Slow transistors at
1.1 V, fast transistors at 0.9 V and 0 C, and typical transistors away from
1.0 V and 27 C were not run.

Operation
---------

EN must be taken low once after VDD is valid, before DOUT and DRDY are used,
because sar_ctrl has no power-on reset of its own. EN low resets sar_ctrl at
once and powers the reference down. After EN rises, the release is
synchronised over two falling clock edges, sar_ctrl waits five clocks for the
reference and then passes through a cycle 15, so the drivers are released
before the first sample. The first code is loaded on the 19th falling clock
edge after EN rises (18 to 19 clocks, at most 1.1875 ms). Later codes follow
every 16 clocks.

sar_ctrl changes its outputs on the falling edge of CLK. The comparator
resolves while CLK is high and is precharged while CLK is low.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Cycle
     - While CLK is high
     - At the falling edge
   * - 0
     - sampling booster on: bottom plates at VIN, top and reference plates
       at the common level
     - sampling switches open
   * - 1
     - every plate floats
     - HIZ falls, trial code 1000 0000
   * - 2 to 9
     - comparison of bit 7 down to bit 0
     - bit stored, next trial bit set (none after bit 0)
   * - 10
     - comparator booster idle, code held
     - DOUT loaded from the bit register, DRDY high for one clock
   * - 11 to 15
     - comparator booster idle, code held
     - at cycle 15, HIZ rises for the next sample

A conversion cut by EN never raises DRDY. With EN low, both booster clocks are
held idle, HIZ is low and the code is zero, so no node of the analog part
toggles.

Electrical characteristics
--------------------------

.. include:: characteristics.rst

The power limit of 300 nW applies at tt, 1.0 V and 27 C. At the fast corner
the reference and the comparator's bias currents rise with temperature and
supply, and so does the power.

Linearity
---------

The weights deck (``benches/weights.sp``) measures the dac's group weights
where the converter makes its decisions. For each carry from code 2^k - 1 to
2^k (k = 0 to 7) VIN is sampled at the ideal transition of code 2^k, both
codes are applied on that one sample, and TOP - REFP is read 10 us after each
code's edge. The plate gain, from code 16 sampled at 8 and at 24 LSB, scales
the steps to LSB of VREF / 256, so the nine weights sum to 256 and the top
plate's parasitic does not enter. A carry code whose reading lands more than
2 LSB from VCM, which only a broken array gives, is read again on a sample of
its own at the input level that its first reading implies, at most twice,
because the plate's load is not linear far from VCM. The transition level of each code is the sum
of its set bits' weights. DNL is the width of codes 1 to 254 less 1 LSB, INL
is the distance from the line through the first and last transitions
(endpoint INL), and a code of zero width or less is missing.

The figures below come from the clean-clone CI run of commit 36b9cb2, on the
extracted dac with the extracted core and reference. The 30 mismatch samples
draw every cap_cmim unit and transistor with the kit's mismatch, with fixed
seeds.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt_1v0_27c
     - ss_0v9_0c
     - ff_1v1_70c
     - 30 samples at tt, median
     - 30 samples at tt, worst
   * - DNL, worst magnitude (LSB)
     - 0.111
     - 0.101
     - 0.122
     - 0.146
     - 0.195
   * - INL, worst magnitude (LSB)
     - 0.082
     - 0.075
     - 0.090
     - 0.100
     - 0.133
   * - Missing codes
     - 0
     - 0
     - 0
     - 0
     - 0

Without mismatch the worst DNL sits at code 127 at every corner, where the
drawn array's group lines add about 0.3 fF of coupling to TOP for each unit
and the 128-unit group reads 127.77 LSB at tt. The worst DNL of a sample sits
at one of the largest carries (code 127 in 17 samples, 31 in 10, 63 in 3).
Over the samples the DNL of code 127 has a mean of -0.113 LSB and a standard
deviation of 0.050 LSB, below the 0.080 LSB that independent units of 0.5%
give (0.5% x sqrt(255)) and the 0.074 LSB that the schematic dac gave in the
clean-clone CI run of commit 4d6ecb9. The cause of the lower spread was not
found. The group weights of each corner are in the last table of the
electrical characteristics.

With the dac drawn, the transistors read 1 LSB below the ideal code at tt on
4 of the 16 inputs (0.1533, 0.3133, 0.6333 and 0.7933 V), each 0.08 to 0.24
LSB above its ideal transition, while the model, with the measured weights
and the comparator's offset, reads the ideal code on all 16. The input at
0.4733 V, 0.16 LSB above its transition, reads its ideal code on both. Some
transitions of the converter thus sit up to about 0.25 LSB above those that
the weights deck and the offset deck predict, which puts ``model_agreement``
and the code error at tt at 1 LSB. The cause was not found.

Plots
-----

Each plot is written by ``doc/plots.py`` from the run named in its footer.

.. figure:: transfer.png

   Code error of the sixteen inputs, transistors with the extracted core and
   the model, at the three corners.

.. figure:: linearity.png

   DNL and INL against code from the group weights that the weights deck
   measures on the extracted dac at tt, without mismatch and over the range
   of 30 mismatch samples.

.. figure:: decision_time.png

   Decision time on a 2 mV input against the input common mode, extracted
   core.

.. figure:: offset.png

   Input offset of the mismatch samples, extracted core.

.. figure:: wakeup.png

   Reference currents into the core after EN rises at 50 us.

.. figure:: spectrum.png

   Output spectrum of the model for a slow sine near full scale, with the
   comparator noise estimate included.


Layout
------

Each analog block is drawn by its own Magic script with the kit's device
generators and simulated as its extraction with coupling capacitances in
every bench. Each has a configuration of its own with DRC, LVS, extraction
and one row on the block alone.

.. list-table::
   :header-rows: 1
   :widths: 12 18 16 54

   * - Block
     - Script
     - Size (um)
     - Matching and guarding
   * - core
     - ``layout/core.tcl``
     - 143.2 x 168.0
     - Devices under the booster tiles below a VSS Metal4 sheet. Pair,
       shifter followers and shifter sources common-centroid with dummies,
       front end mirrored about the pair's axis. Closed p+ ring round the
       pair, p+ ring inside an n-well ring round the latch and shifters.
   * - dac
     - ``layout/dac.tcl``
     - 214.7 x 112.1
     - 512 units of 2 x 2 um in one array, every group symmetric about its
       centre, reference-plate rows interleaved, a ring of 100 dummy units on
       VSS.
   * - reference
     - ``layout/reference.tcl``
     - 142.9 x 85.4
     - Multiplier pair in one common-centroid row with dummies, pmos mirror
       row centred on the dac's source, rhigh bank in its own substrate ring.

.. figure:: core_layout.png

   Layout of the comparator core.

.. figure:: dac_layout.png

   Layout of the dac.

.. figure:: reference_layout.png

   Layout of the reference.

Real-number model
-----------------

``model/pitch_lift_model.sv`` has the ports of the analog top level, with
VDD, VSS, VREF and VIN as reals. It holds the charge sampled on the bottom
plates and sets the top plate after each code change through the measured
group weights, so the transition level of code c is VREF times the sum of its
set bits' weights over the sum of all nine. The comparator adds its offset
and a seeded rms noise to the input v and decides after

    t = t0 + tau ln(2 mV / abs(v)), never less than t0.

A decision that would come after the booster clock has returned is lost, and
CMP keeps its last value, as the set-reset latch does. Such a decision costs
at most 1 LSB, because the search then ends on the neighbouring code, and it
can only happen on a residue below v_min = 2 mV exp(-(T/2 - t0) / tau), with
T/2 the half period of 31.25 us. A decision during the wake-up delay after EN
rises gives an unknown output.

.. list-table::
   :header-rows: 1
   :widths: 22 43 35

   * - Parameter
     - Meaning
     - Source at each corner
   * - OFFSET_V
     - comparator input offset
     - offset deck, no mismatch, searched over +-15 mV to 0.03 mV
   * - DECISION_T0_S
     - decision time from the booster clock edge at 2 mV beyond the offset
     - decision deck, 2 mV of either sign beyond the offset at 0.5 V common
       mode, the slower
   * - DECISION_TAU_S
     - growth of the decision time with a smaller input
     - decision deck at 0.2 mV beyond the offset on the slower side,
       (t(0.2 mV) - t0) / ln 10
   * - WEIGHT_0 to WEIGHT_8
     - group weights in LSB, bit 0 to bit 7 and the terminating unit
     - weights deck
   * - PLATE_GAIN
     - top-plate step per volt of input
     - weights deck
   * - NOISE_V
     - rms comparator noise a decision
     - noise estimate from .noise at the decision deck's release values
   * - WAKEUP_S
     - time after EN rises before a decision is valid
     - wake-up deck, reference within 5%
   * - IDD_ON_A, IDD_OFF_A
     - supply current with EN high (converting) and low
     - current deck

The values of each corner are in the last table of the electrical
characteristics. The model's power is the current deck's current times VDD,
so it is not a separate figure.

The model bench runs these decks at the corner, then the model with sar_ctrl
on the sixteen input levels of the conversion deck, then that deck on
transistors. It reads each code from the log as sar_ctrl publishes it, and
stops the transistor run at the first code more than 4 LSB from the model's,
since the largest difference can then only grow; a whole run must give the
same codes in its waveform as on its log, and hold the deck's levels on the
array within 0.1 mV. The agreement run sets the noise to zero, because
ngspice's devices are silent in transient. The spectrum run at tt includes it,
with a fixed seed.

Logic
-----

sar_ctrl is written in SystemVerilog and goes through the kit's stock
OpenROAD flow on one thread (``flow/run.sh``). The kit's standard-cell
libraries are characterised at 1.08 V and above, while the logic runs from
VDD at 0.9 to 1.1 V. The flow's slack is therefore taken with the slow library
at 1.08 V and 125 C and the fast library at 1.32 V and -40 C, each with a 5%
derate. ``make gate-level`` runs the routed netlist as the kit's
standard-cell transistors in ngspice at ss, 0.9 V, 0 C, through one EN pulse
and two conversions with a fixed pattern of decisions, and compares every
output at every falling clock edge with the RTL in Icarus. That run stands in
for timing at 0.9 V. It is not part of CI, because ngspice does not finish it
reliably (see the pending list). CMP is asynchronous to CLK and is captured
once in each bit cycle, so the constraints leave it untimed.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Figure
     - Condition
     - Value
     - Unit
   * - Setup slack, worst
     - slow library, 1.08 V, 125 C, and fast library, 1.32 V, -40 C, 5% derate
     - 998.61
     - ns
   * - Hold slack, worst
     - as above (fast library)
     - 0.1201
     - ns
   * - Routing and antenna violations
     - after the stock flow
     - 0
     -
   * - Outputs differing from the RTL at a falling edge
     - routed netlist on transistors, ss, 0.9 V, 0 C, one EN pulse and two
       conversions, 1,560 compared bits (``make gate-level``, not in CI)
     - 0
     -
   * - Leakage of the routed cells, EN low
     - ff, 1.1 V, 70 C, clock stopped low
     - 727
     - nA

The first three rows and the leakage come from the clean-clone CI run of commit 36b9cb2. The gate-level
comparison was run by hand twice, with the same result. The logic's leakage
is not part of the power and standby rows, which count the analog part from
VDD and VREF. It comes from the kit's thin-oxide standard cells and falls to
about 19 nA at tt, 1.0 V, 27 C and 1 nA at ss, 0.9 V, 0 C (scratch runs of the
same deck).

Not characterised
-----------------

- A code density test of the whole converter on transistors. DNL and INL
  come from the dac's measured group weights (Linearity), and the sixteen
  inputs and the model's spectrum cover the rest of the converter.
- Noise of the converter on transistors. The comparator noise is an estimate
  from .noise on a fixture at the release operating point, because ngspice
  has no periodic noise analysis.
- Crossings of process, supply, temperature and passives beyond the three
  corners, other than the seven in the crossings table.
- The spread of the reference's currents under mismatch. Mismatch samples run
  only in the offset and linearity rows, which judge the comparator's offset
  and the dac's weights.
- Clock frequencies other than 16 kHz, and inputs that change during a
  conversion.
- A layout of the whole macro. The reference, the core and the dac are drawn
  and extracted one by one, sar_ctrl is routed by the flow on its own, and
  the wires between the blocks are estimated loads.
