Design review
=============

The plan was reviewed before design work by reading alone. Each row keeps a
failing case that the review showed, how severe it was, the fix, and the test
or run that covers it now. A row whose cover needs a part that is not built yet
names that part, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The boosted latch is released on the edge that boosts its rail, so its
       cross-coupled load decides on its own mismatch within nanoseconds.
     - high
     - The core releases the precharge through a current-starved delay in the
       VAAB domain, after the shifter outputs have settled.
     - ``decision`` on the extracted core prints both latch outputs at
       release (``latch_p_release_v``, ``latch_n_release_v``) at every
       corner, both signs and every common mode, in both sign-off
       configurations; ``offset`` at all three corners.
   * - R2
     - At ss, 0.9 V, 0 C and a common mode of 0.8 V the shifter slew and the
       latch's common-mode fall add up to about 33 us against 30 us.
     - high
     - Shifter and latch currents of 15 nA a side, release after the shifters
       settle, design target 12 to 15 us.
     - ``decision`` at ss_0v9_0c, vcm 0.8, prints ``shifter_settle_us``,
       ``release_us`` and ``delay_us``.
   * - R3
     - VAAB of 1.54 V at ss cannot hold the shifter (1.57 V) and the boosted
       latch (1.64 V) at a common mode of 0.8 V.
     - medium
     - Boost factor of 1.9 or more from a 29 pF booster capacitor, droop of at
       most 3% until the decision.
     - ``decision`` prints ``vaab_v`` and ``pair_vds_v``; ``booster`` prints
       the boosted level and droop at every corner, and the project's rows
       ``vaab_decision`` (at least 1.7 V) and ``vaab_peak`` (at most 2.2 V)
       judge it. In the clean-clone run of 2026-12-25 the droop until the
       decision was 1.6% at ss_0v9_0c but 4.1% at ff_1v1_70c, above the 3%
       budget, where the rail still stood at 2.10 V.
   * - R4
     - Current-source mismatch in the shifters adds a dynamic offset while the
       latch integrates during the slew.
     - medium
     - Release after settling (R1); static offset allocation of 2.2 mV.
     - ``offset``, 30 samples at tt and 15 at ss and ff, on the extracted
       core. ``make offset-shifter-sources`` runs 30 samples at tt on the
       extracted core with mismatch on the six shifter current sources alone:
       0.52 mV sigma on 2026-12-25 (commit 9c00211), against 2.03 mV with
       every device mismatched in the clean-clone CI run.
   * - R5
     - The first sample after enable is taken with the drivers on.
     - high
     - The wake-up wait ends in a cycle 15, so HIZ is high before the first
       sample.
     - ``first_code`` at every corner (``conversion``); ``codes_typical``.
       The logic bench (``logic_bench``) fails whenever SMP_CLKB is low with
       HIZ not high, from the first sample on, over a 600-code ramp and 20
       random starts.
   * - R6
     - VCM cannot restore the plates after enable or after a 0.9 to 0.1 V step.
     - high
     - A follower pair that sources and sinks at least 100 nA while sampling.
     - ``conversion`` prints both plate voltages at the end of the first
       sampling phase and the lowest and highest plate voltage over all
       sixteen samples, at every corner.
   * - R7
     - A conversion cut by EN falling was still flagged valid.
     - medium
     - EN low resets sar_ctrl asynchronously, with a synchronised release.
     - ``tests/test_sar_ctrl.py`` runs sar_ctrl in Icarus with EN falling in
       cycles 7, 8 and 9, early and late in each, and the logic bench
       (``logic_bench``) cuts a conversion in each of those cycles with the
       model as the analog part. On transistors, ``enable_cut`` lets EN fall
       in cycle 8 of the first conversion and rise 180 us later: the rows
       ``enable_cut_drdy`` (no DRDY from the cut conversion) and
       ``enable_cut_code`` (the next code within 1 LSB) hold it at tt.
   * - R8
     - One unit missing from the 128-unit group cannot fail model_agreement.
     - high
     - The planted dac fault swaps the drive lines of the 64-unit and
       128-unit groups.
     - The dac fault (``tests/faults/dac_swapped_groups.patch``) is caught
       by ``model_agreement`` in the faults check of
       ``signoff/pitch_lift.toml``: the transistors' codes move by 64 LSB for
       inputs between a quarter and three quarters of VREF, while the model
       keeps its binary weights.
   * - R9
     - A comparator fault planted only in the schematic is not seen once the
       decision rows simulate the extracted core.
     - medium
     - The slip is planted in the schematic and the layout script together.
     - The comparator fault of ``signoff/core.toml`` widens xap4 to 40 um in
       analog/comparator.spice and layout/core.tcl; LVS still matches, and
       ``decision_correct`` on the extracted core catches it.
   * - R10
     - A single-cycle decision bench shows no output edge in half its cases.
     - medium
     - A preset cycle with a large input of the other sign before the
       measured cycle.
     - ``decision`` and ``offset`` run the preset cycle; ``decision`` prints
       ``delay_us`` from the CMP edge and fails without one.
   * - R11
     - The CI time budget counted one long run where the rows need about ten.
     - medium
     - At most 5 minutes per long run on one thread at the slowest corner.
     - The time of ``conversion`` at ss_0v9_0c is recorded in the closing
       note of each landing: 3 minutes 57 seconds on one thread with the
       schematic core (see the note on the truncation tolerance in the
       design failures), and 5 minutes 46 seconds with the extracted core
       (commit 9c00211, beside its 0.85 V run on an otherwise idle machine,
       11.3 CPU-minutes for both), which is over the 5-minute target.
   * - S1
     - VDD ramps with EN high, so sar_ctrl is never reset. Its registers
       start at random, and a random state can raise DRDY with a code that
       was never converted, or close the sampling switches onto driven
       bottom plates.
     - medium
     - EN must be taken low once after VDD is valid, before DOUT and DRDY are
       used (Pins in the README). The sampling booster clock is gated by HIZ
       as well, so no register state closes the sampling switches onto driven
       plates.
     - ``tests/test_sar_ctrl.py`` runs sar_ctrl in Icarus through 200
       trials (fixed seed) that load every register with random values, run
       with EN high, then apply one EN pulse: DRDY must first rise on the
       18th falling clock edge after EN rises, with the code that the
       comparator stand-in decided, and the sampling clock must never fall
       with HIZ low. The logic bench (``logic_bench``) starts 20 times from
       random register values (fixed seeds) with the model as the analog
       part, applies one EN pulse and checks every code, DRDY and HIZ after
       it. ``ref_startup`` keeps its supply ramp with EN high.
   * - S2
     - At ss, 0.9 V, 0 C an NMOS follower with its gate at most at VDD can
       source 100 nA only below about 0.2 V, so after a 0.9 to 0.1 V step the
       plates would recover only to about 0.2 V.
     - high
     - The NMOS follower's gate bias runs from the sampling booster's rail
       (about 1.35 V at ss while sampling), and the PMOS follower is on only
       while sampling.
     - ``conversion`` at ss_0v9_0c prints ``plate_min_v``, the lowest plate
       voltage at the end of any of the sixteen samples, the one after the
       0.9 to 0.1 V step included.
   * - R12
     - Removing the drawn core's small capacitors brings back simulator
       stops.
     - high
     - Every logic node of the comparator and the release stage carries the
       gate of a 1u/1u NMOS, which the schematic and the layout both hold.
       The release stage's bypass device is 16 um long (see the design
       failures). The offset and decision benches take a 40 ns maximum step,
       and 20 ns at the fast corner, where longer steps stopped the simulator
       (design failures, CI over its CPU budget).
     - ``offset`` on the extracted core, 100 samples at tt (seeds 1 to 100):
       1.79 mV sigma and none stopped, both at the 20 ns step (commit
       9c00211) and at the 40 ns step (commit 75e17a0).
       ``decision`` at every corner, 6 runs each in both configurations,
       none stopped. At ff the earlier 10-step offset search stopped in 2 of
       96 samples (seeds 1 to 48, at 40 ns and at 20 ns), which the design
       failures record.
   * - R13
     - A .noise estimate of the boosted front end has no operating point.
     - high
     - A fixture of the shifter and pair with the rail, bias and latch
       outputs held by sources at their release values; the model's
       agreement run sets its noise to zero.
     - ``benches/noise.sp`` holds the schematic shifter and latch with VAAB,
       the latch outputs and the bias at the release values, which the model
       bench takes from its decision deck at the same corner and prints
       beside the figure. The project row ``comparator_noise`` holds the
       estimate to 500 uV at every corner. The model's agreement run has no
       noise and ``model_agreement`` is met on a clean copy.
   * - R14
     - The dac fault's rerun of the model bench lengthens CI past its aim.
     - medium
     - The comparator and layout faults belong to ``signoff/core.toml``. The
       model bench runs its block decks on two cores, then the model, then
       the transistor conversion, which it reads code by code and stops at
       the first code more than 4 LSB from the model's.
     - Both faults run in ``signoff/core.toml``, which ``.ci/run`` runs before
       ``signoff/pitch_lift.toml``, where the dac fault reruns the model bench
       at every corner; each of those runs stopped after its first conversion
       (64 LSB from the model's code at tt, 57 at ss, 64 at ff), and the
       faults check took 124 s. The clean-clone CI run of commit 6b393b9 took
       19 min 22 s on 8 cores and 130 CPU-minutes (7,827 s, user and system
       time of ``.ci/run``), and that of commit a177611, which only moved a
       constant of the model bench, 19 min 20 s and 129 CPU-minutes (7,758 s),
       with the same table. The same benches without the stop took 137, 143
       and 158 CPU-minutes in three clean-clone runs (commits bbf90bc,
       ce5fcec and a97ffc3); the first run with the model bench took 181. The
       design failures (CI over its CPU budget) record how it came down.
   * - R15
     - The comparator fault, widened in place, voids its own runs.
     - medium
     - The wide unit takes the free space right of the pair rows, where the
       LATCHN, TAIL and SHIFTP tracks already run. VAAB, RELEASE, SHIFTP,
       SHIFTN, LATCHP, LATCHN and TAIL are labelled in the top cell.
     - The patched copy matched in ``signoff extract`` and passed the drc
       and lvs checks; the fault is caught in the faults check of
       ``signoff/core.toml``.
   * - R16
     - Process and passive crossings cannot become rows.
     - medium
     - Supply and temperature crossings become rows with vdd, vref and temp
       on the nearest corner; process and passive crossings are recorded and
       listed when they fail.
     - ``make crossings`` and its table in doc/crossings.rst (commit 9c00211,
       and again at commit bbf90bc with the decision deck's longer step):
       every row met at all seven crossings and no run stopped, so no row was
       added. The boosted rail at the decision came to 1.7002 V at ff, 0.9 V,
       70 C, just above its 1.7 V budget.

The first cut was reviewed once more after it landed. Each repair below is
covered by the run named in its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The decision and offset benches biased the core with ideal 10 nA
       sources in place of the reference.
     - medium
     - Both benches bias the core from the reference, enabled, with the
       dac's share of its outputs ending in the dac's own diodes.
     - ``decision`` and ``offset`` at every corner. On the extracted core
       the decision takes 10.7 to 21.0 us, against 10.2 to 14.2 us on the
       schematic with ideal bias.
   * - C2
     - The booster bench started from an operating point that converged only
       through ngspice's transient fallback.
     - low
     - The supply ramps from zero and the transient starts with ``uic``.
     - ``booster`` at every corner.
   * - C3
     - analog/dac.spice described the planted dac fault in its comments.
     - low
     - The comments are gone; the fault's patch alone will describe it.
     - Reading analog/dac.spice.
   * - C4
     - The conversion deck stopped at ss_0v9_0c with other inputs.
     - high
     - The release stage's bypass device is 16 um long, and the booster's
       bottom plate keeps its capacitance to ground in every simulation (see
       the design failures).
     - ``make conversion-shifted`` (four input sets at ss_0v9_0c, at 0.9 V
       and 0.85 V): eight runs, none stopped, codes within 1 LSB.
