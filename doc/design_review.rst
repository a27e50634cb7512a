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
     - The dac fault (``tests/faults/dac_swapped_groups.patch``) was caught
       by ``model_agreement`` while the model kept binary weights. The model
       now takes the weights that the weights deck measures, so it follows
       the swapped array, and the fault is caught by ``dnl`` instead (D1,
       R17).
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
     - ``decision`` runs the preset cycle, prints ``delay_us`` from the CMP
       edge and fails without one. ``offset`` reads each step's decision from
       the boosted latch's outputs, which start every cycle from precharge,
       so it needs no preset cycle (R20).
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
       19th falling clock edge after EN rises, with the code that the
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
       design failures (CI over its CPU budget) record how it came down. Since
       the model takes the measured group weights, the dac fault fails
       ``dnl`` instead, one run of the weights deck of about 15 s at each
       corner (R20).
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
   * - R17
     - A free top-plate step does not measure a group's weight: half of VREF
       moves TOP far from VCM, where the shifter's gate loads it, the
       terminating unit cannot be switched, and the floating plate drifts. On
       an ideal array such steps gave a midscale DNL of -0.26 LSB at tt and
       -1.95 LSB at ff.
     - high
     - ``benches/weights.sp`` measures at the carries. VIN is sampled at the
       ideal transition of code 2^k, codes 2^k - 1 and 2^k are applied on
       that one sample, and TOP - REFP is read 10 us after each code's edge.
       The plate gain comes from code 16 sampled at 8 and 24 LSB, which keeps
       TOP within 8 LSB of VCM whatever the high groups weigh. Three points
       differ from the plan, each for a measured cause. A reading of the same
       sample with the drivers left off is not subtracted, because it cancels
       within each carry and moved the gain pair by 5%. The gain pair is
       16 LSB apart, not 1 LSB, because a 1 LSB pair moved the gain by up to
       0.5% with the time step. The gain pair sits at a low code, because at
       code 128 the swapped-array fault put TOP 240 mV from VCM, where the
       gain read 3% high. A carry code read more than 2 LSB from VCM is read
       again on a sample of its own near its own level (at most two more
       passes), because the swapped array's codes 64, 127 and 128 land about
       63 LSB from VCM whatever the sample.
     - ``make ideal-array`` (``benches/ideal_array.toml``, in ``make check``)
       runs the deck on the dac with ideal 6.32 fF units at every corner and
       holds the eight carries within 0.1 LSB of ideal. In the clean-clone CI run of commit 4d6ecb9 the worst
       carry error was 0.00014 LSB at tt, 0.0014 LSB at ss and 0.00037 LSB
       at ff. The rows
       ``dnl``, ``inl``, ``missing_codes`` and their mismatch rows judge the
       schematic dac (Linearity in the datasheet).
   * - R18
     - The 10-bit bridge cannot be sized with 150 um2 units on the MSB side
       and 2 x 2 um units on the LSB side.
     - high
     - Every capacitor of dac10 is a whole number of the 2 x 2 um unit.
     - Not built yet: the 10-bit version and its weights deck stand in
       ``signoff/pending`` (key ``pitch_lift10``).
   * - R19
     - A clock count of one SMP_CLKB pulse in cycle 0 and none elsewhere
       fails the clean controller, whose wake-up ends in a sampling cycle 15.
     - medium
     - After each EN rise the bench expects one SMP_CLKB pulse in the last
       wake-up cycle and one in cycle 0, then one a conversion, and eight
       CMP_CLKB pulses in cycles 2 to 9.
     - ``logic_bench`` on the clean controller, and the faults
       ``logic_single_sample`` and ``logic_booster_always``, which it must
       fail (D2).
   * - R20
     - The three steps as planned do not fit CI's 150 CPU-minutes.
     - high
     - The dac fault fails the short ``dnl`` row in place of a rerun of the
       model bench, the offset deck reads the boosted latch in place of a
       preset cycle, and the gate-level run of the logic runs at ss only.
     - the clean-clone CI run of commit 4d6ecb9 took 17 min 52 s on 8 cores and 120
       CPU-minutes (user and system time of ``.ci/run``), against 124 to 130
       for the landing before. The offset deck without the preset cycle gave
       the same figures (2.0357, 1.7044 and 1.7004 mV) in 35 minutes of run
       time, against about 57. The weights deck's 39 runs (three corners, 30
       samples, the dac fault and the ideal array) took about 12 minutes.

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

The finished specification was reviewed once more. Each finding below is
covered by the run or test in its last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The model's codes were an ideal quantiser's. With the CI's parameters
       it gave the same codes on the sixteen inputs as with its defaults at
       every corner: the decision time acted only as a cliff at the half
       period, the offset search's resolution was 0.0625 mV over +-2 mV, and
       model power was IDD_ON x VDD. So ``model_agreement`` compared the
       transistors with ideal codes.
     - high
     - The model takes its offset from a search over +-15 mV to 0.03 mV, the
       decision law t0 + tau ln(2 mV / abs(v)) from the decision deck at
       2 mV and 0.2 mV beyond that offset, and the nine group weights and the
       plate gain from the weights deck, each at the corner. The power that
       the model bench prints is labelled as derived from the current deck.
     - ``tests/test_model.py`` (Icarus): ideal parameters give the ideal
       codes, a half-LSB offset moves only the codes at their edges, a
       decision time beyond the half period loses the decisions on residues
       below v_min, and swapped weights move codes by 64 LSB. The model
       bench prints every parameter and v_min at each corner. The model bench
       was run by hand at each corner on a copy with the dac fault applied
       (``signoff sim signoff/pitch_lift.toml model --corner NAME``, main at
       commit 25cc249, which adds the weights deck's second passes): the weights
       deck read the swapped groups as 128.00, 128.01 and 128.01 LSB (bit 6)
       and 64.001, 64.013 and 64.024 LSB (bit 7) at tt, ss and ff, and
       ``model_agreement`` held at 0, 1 and 1 LSB. Before the second passes the
       same runs gave 1, 1 and 2 LSB, because codes 64, 127 and 128 were read
       about 63 LSB from VCM (design failures, carries read far from the
       common level), and before the gain pair moved to a low code, 8 LSB at
       tt. The fault itself is caught by ``dnl``: 127.2 to 128.8 LSB at the
       three corners in the clean-clone CI run of commit 4d6ecb9.
   * - D2
     - The logic bench passed two broken controllers, one that samples only
       once after EN and one that clocks the comparator booster in every
       cycle, because it took each expected code from the design's own
       sampling edge and counted no clock pulses.
     - high
     - Each expected code comes from VIN at the falling CLK edge that ends
       cycle 0, counted from EN, and the bench counts every SMP_CLKB and
       CMP_CLKB pulse against the sequence (R19).
     - The faults ``logic_single_sample`` and ``logic_booster_always`` are
       caught by ``logic_bench`` in CI's faults check, beside
       ``logic_late_bit``. In the clean-clone CI run of commit 4d6ecb9 the bench printed
       5297 failures for ``logic_single_sample`` (missing SMP_CLKB pulses and
       wrong codes), 21966 for ``logic_booster_always`` (extra CMP_CLKB
       pulses; its codes are right) and 1384 for ``logic_late_bit``, and 0 on
       the clean controller.
   * - D3
     - The flow times sar_ctrl with the 1.08 V slow and 1.32 V fast
       libraries, while the logic runs from 0.9 to 1.1 V, and the kit has no
       library below 1.08 V.
     - medium
     - ``flow/gate_level.py`` turns the routed netlist into the kit's
       standard-cell transistors and runs it in ngspice at ss, 0.9 V, 0 C
       through one EN pulse and two conversions, against the RTL in Icarus at
       every falling edge. The flow's command bench runs its leakage part
       (EN low at ff, 1.1 V, 70 C). The README and the datasheet state the
       libraries' range.
     - ``make gate-level``: 0 mismatches over 1,560 compared bits in two runs
       of about 7 minutes each. The run is not in CI, because ngspice stops
       on a NaN solution of the PSP model when only the deck's number format
       changes, and tighter tolerances take most of an hour (design
       failures). It stands in ``signoff/pending`` (key
       ``gate_mismatches``).
   * - D4
     - The constraints gave CMP a 0 to 30 us delay after the rising edge,
       but CMP is asynchronous, and in cycle 9 two flops captured it at once.
     - medium
     - CMP is captured by one flop in each bit cycle, DOUT and DRDY are
       loaded one cycle after the last bit (first code on the 19th falling
       edge), and the constraints treat CMP as asynchronous.
     - ``first_code`` at every corner, ``logic_bench``, the Icarus tests in
       ``tests/test_sar_ctrl.py``, and the flow's timing rows.
   * - D5
     - No circuit slip could move a parameter of the model, and an offset
       beyond about 1.9 mV ended the model bench's search in an error, which
       the faults check counts as no catch.
     - medium
     - The offset search spans +-15 mV, and the weights and decision law are
       measured on the circuit at the corner.
     - The dac fault moves the model's weights (D1); the model bench fails
       when the search ends at its edge.
   * - D6
     - The drawn core was 229.25 x 215.1 um (49,312 um2), 2.3 times what it
       needed: nothing lay under the 143.2 x 143.2 um capacitor sheet, and
       the block beside it was empty.
     - high
     - The core is redrawn with the booster, bias, release delay and output
       logic in rows under the lower tiles and the front end above them,
       under a VSS Metal4 sheet that lies between the devices and BOOT. The
       kit's DRC limits unslotted Metal4 to 30 um (Slt.c.M4), so the sheet is
       seven strips with 1 um cuts in pairs about the pair's axis. BOOT gains
       1.23 pF to VSS (1.398 pF against 0.165 pF).
     - The core measures 143.2 x 168.0 um (24,051 um2). The top 17 um of the
       front end reaches past the tiles' upper edge, still under the sheet.
       ``signoff/core.toml`` (DRC, LVS, ``decision_correct`` at every corner)
       and the offset and decision rows of the models' configuration judge
       the extraction. In the clean-clone CI run of commit 36b9cb2 the
       offset sigma was 1.657, 1.007 and 0.925 mV at tt, ss and ff, against
       2.036, 1.704 and 1.700 mV on the old drawing (run of commit 4d6ecb9),
       and the slowest decision on 2 mV took 22.0 us at ss (21.0 us before).
       BOOT's larger load put the power at tt at 161.6 nW with the dac and
       the reference drawn as well (143.5 nW before).
   * - D7
     - The latch outputs ran about 320 um each, because the second latch's
       inputs and the arming detector sat in the booster rows, and their
       neighbours differed (to RELEASE 0.764 against 0.175 fF).
     - high
     - The second latch's inputs (xbp, xbn) sit in the row beside the latch
       load and the arming detector (xdp, xdn) at the ends of the load row,
       both mirrored about the pair's axis, and DECP/DECN and LATCHP/LATCHN
       share tracks left and right of the axis.
     - ``layout/balance.py`` in ``make rules`` (part of ``make check``)
       compares the extracted coupling of LATCHP and LATCHN, SHIFTP and
       SHIFTN, INP and INN, and DECP and DECN to each neighbour net, with the
       mirrored neighbour taken as the partner, within 10%. In the
       clean-clone CI run of commit 36b9cb2 every judged neighbour was
       within 4.0% (to VSS 18.64 and 19.43 fF for LATCHP and LATCHN, 35.10
       and 35.12 fF for SHIFTP and SHIFTN; to RELEASE 0.320 fF each), where
       the old drawing failed 11 neighbours. From the same extraction,
       LATCHP and LATCHN share 4.50 fF (9.30 fF before) and SHIFTP and
       SHIFTN 7.68 fF (24.46 fF before). The dac's TOP and REFP are printed
       and not judged, because TOP's bottom plates are its groups' lines and
       REFP's are on VSS: 176.4 and 191.8 fF of wiring, 67.0 fF between
       them.
   * - D8
     - The core had no guard rings, each follower's well lay 1.885 um from
       the VAAB well with no tie between, and the BOOT sheet had no
       substrate ties beside it.
     - high
     - A closed p+ ring surrounds the pair and its tail, a p+ ring inside an
       n-well ring on VDD surrounds the latch, the shifter sources and the
       followers, p+ strips lie between the VAAB well and the follower wells
       and between the two follower rows, and substrate strips run above and
       below every row under the tiles.
     - ``layout/rules.py`` measures the worst distance from N+ active to a
       substrate tie (LU.b) on the GDS, and the ``layout_no_ties`` fault
       makes it say "no pSD tie". In the clean-clone CI run of commit
       36b9cb2 the worst distance was 13.33 um on the core, 3.01 um on the
       dac and 13.33 um on the reference, against the limit of 20 um, and
       both core faults were caught.
   * - D9
     - The layout script had grown into a small router, with 218 and 259
       decimal literals copied from the generators' sizes, and the matched
       row with dummies written three times.
     - medium
     - One ``row`` procedure places each device row with its fixed track
       table, ``matched_row`` adds the dummies, and pitches come from the
       bounds of the generated cells. The script has 645 lines against 966
       and 320 decimal literals against 580.
     - The script is still about two thirds of its old length, not half: it
       keeps a reach table and a collision check for the band trunks, which
       are placed at the nearest free place beside their devices. That part
       of the finding stays open.
   * - D10
     - The shifter current sources were one column P N P N P N, three units
       a side, which cannot share one centroid, and the shifter outputs
       shared 24.46 fF through Metal3 trunks at 1.0 um pitch.
     - medium
     - Four units of 1/26.5 um a side (3.75 nA each) in two columns, P N P N
       beside N P N P, between dummies. A mirror run at tt, ss and ff gave
       the same 15 nA a side as the three 1/20 um units within 0.2%. SHIFTP
       and SHIFTN now share 7.68 fF.
     - ``layout/balance.py`` (D7) and the offset rows with mismatch on the
       extracted core (D6). The balance check found SHIFTP and SHIFTN within
       0.1% to VSS and to the inputs.
   * - D11
     - Found while drawing the reference: with EN high from power-up the idle
       detector's pull-up, fed from VP, carries picoamperes, and the drawn
       start-up nets (63 fF on VP, 18 fF on IDLE against 10 and 2 fF
       estimated) held the loop off. The start-up row cannot see this when
       the loop never starts, because it compares the current at 1.3 ms with
       a final current that is zero as well.
     - high
     - A 5 x 5 um cap_cmim from VDD to IDLE lifts IDLE with the supply ramp,
       so the injector starts the loop as soon as the supply allows (design
       failures, drawn reference that never started). The offset and
       decision decks, whose reference starts on their own supply ramp, now
       begin 120 us earlier.
     - ``signoff/reference.toml``: the unit current 2 ms after a 1 ms ramp
       with EN high at every corner, on the extraction: 5.02, 3.40 and
       8.56 nA at tt, ss and ff in the clean-clone CI run of commit 36b9cb2.
       The decision rows at ss, whose deck ramps the supply in 20 us with EN
       high, failed in one of six runs before the capacitor and held in that
       run.
   * - D12
     - Found while drawing the dac: group lines that ran to the plate edges
       coupled up to 0.8 fF each to TOP, whatever their group's size, and
       dummies shorted to the floating plates moved the measured weights by
       about 1 LSB.
     - medium
     - Group lines keep inside the plate edges and leave the array on Metal2
       under a VSS Metal4 ring, and both plates of every dummy are on VSS
       (design failures).
     - ``signoff/dac.toml``: DNL from the weights deck on the extraction at
       every corner (0.102 to 0.122 LSB in the clean-clone CI run of commit
       36b9cb2), and the linearity rows of the models' configuration, which
       now simulate the extracted dac. The dac's layout fault
       (``tests/faults/dac_unit_moved.patch``, one unit of the 128-unit
       group on the 64-unit group's line in the drawn array alone) is caught
       by LVS, which compares the merged areas of each group (508 against
       512 um2), in the clean-clone CI run of commit 36b9cb2.
