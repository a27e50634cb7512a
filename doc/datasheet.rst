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
       of current to the core and the dac.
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
       level with a follower pair that drives only while sampling.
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
passives at 1.1 V and 70 C (ff_1v1_70c). The crossings that these three leave
out are recorded in the crossings table (Crossings).

Operation
---------

EN must be taken low once after VDD is valid, before DOUT and DRDY are used,
because sar_ctrl has no power-on reset of its own. EN low resets sar_ctrl at
once and powers the reference down. After EN rises, the release is
synchronised over two falling clock edges, sar_ctrl waits five clocks for the
reference and then passes through a cycle 15, so the drivers are released
before the first sample. The first code is loaded on the 18th falling clock
edge after EN rises (17 to 18 clocks, at most 1.125 ms). Later codes follow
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
     - bit stored, next trial bit set
   * - 9
     -
     - DOUT loaded, DRDY high for one clock
   * - 10 to 15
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

Plots
-----

Each plot is written by ``doc/plots.py`` from the run named in its footer.

.. figure:: transfer.png

   Code error of the sixteen inputs, transistors with the extracted core and
   the model, at the three corners.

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

.. figure:: core_layout.png

   Layout of the comparator core, 229 x 215 um.

Real-number model
-----------------

``model/pitch_lift_model.sv`` has the ports of the analog top level, with
VDD, VSS, VREF and VIN as reals. It holds the charge sampled on the bottom
plates, the top-plate voltage after each code change, a comparator with an
offset, a seeded rms noise and a decision time, the wake-up delay after EN
rises, during which a decision gives an unknown output, and the supply
current with EN high and low. A decision that would come after the clock has
returned is lost, and CMP keeps its last value, as the set-reset latch does.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Parameter
     - Meaning
     - Source at each corner
   * - OFFSET_V
     - comparator input offset
     - offset deck, no mismatch
   * - NOISE_V
     - rms comparator noise a decision
     - noise estimate from .noise at the decision deck's release values
   * - DECISION_S
     - decision time from the booster clock edge
     - decision deck, 2 mV of either sign at 0.5 V common mode
   * - WAKEUP_S
     - time after EN rises before a decision is valid
     - wake-up deck, reference within 5%
   * - IDD_ON_A, IDD_OFF_A
     - supply current with EN high (converting) and low
     - current deck

The model bench runs these decks at the corner, then the model with sar_ctrl
on the sixteen input levels of the conversion deck, then that deck on
transistors. It reads each code from the log as sar_ctrl publishes it, and
stops the transistor run at the first code more than 4 LSB from the model's,
since the largest difference can then only grow; a whole run must give the
same codes in its waveform as on its log, and hold the deck's levels on the
array within 0.1 mV. The agreement run sets the noise to zero, because
ngspice's devices are silent in transient. The spectrum run at tt includes it,
with a fixed seed.

Not characterised
-----------------

- Integral and differential nonlinearity over every code. The sixteen inputs
  and the model's spectrum stand in for a full code density test.
- Noise of the converter on transistors. The comparator noise is an estimate
  from .noise on a fixture at the release operating point, because ngspice
  has no periodic noise analysis.
- Process and passive crossings beyond the three corners, other than those in
  the crossings table.
- Mismatch in the DAC and the reference. The offset rows draw mismatch in the
  core alone.
- Clock frequencies other than 16 kHz, and inputs that change during a
  conversion.
- Layout of the reference, the dac and sar_ctrl. Only the core is drawn.
