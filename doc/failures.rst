Design failures
===============

Each note gives a failure met while the first cut was designed, its cause and
its fix. Figures come from the block's own scratch runs unless a bench is named.

Reference start-up held on at the fast corner
---------------------------------------------

The first start-up circuit was an inverter on the NMOS gate line VN that
injected current while VN was low. At ff, 1.1 V, VN sits at only 0.35 V in
normal operation, so the inverter never turned off and the injector kept
adding current. The detector that replaced it pulls its output up from VP
instead of VDD, so it carries under a picoampere once the loop runs.

Reference start-up latched too early on a slow supply ramp
----------------------------------------------------------

A second version latched a done flag once current first appeared. On a 1 ms
supply ramp the flag was set while the loop was still at a wrong, low state,
and the loop then took about 1 ms to reach its current. The start-up now has no
latch: it injects only while the idle detector sees no loop current.

Boosted sink moved the reference current
----------------------------------------

The core's bias diode on ISNK_CORE follows the boosted rail, so the sink's
drain jumps by about 1.2 V every compare cycle. With a plain long-channel sink
the step coupled into VN and moved ISRC_CORE by about 5%. The sink is now
cascoded, and ISRC_CORE moves by less than 0.1% under a 16 kHz square wave on
that drain.

Cascode bias too slow after enable
----------------------------------

The cascode gate VCAS was held by a 216 fF capacitor fed with about 0.8 nA at
ss, 0.9 V, 0 C. In a core test with the real reference, the sink carried no
current 140 us after the supply came up, so the comparator's release delay had
no bias and the comparator never decided. The capacitor is now 54 fF and the
bias 2.5 nA, and ``wakeup`` judges the later of ISRC_CORE and ISNK_CORE, which
settles by 126 us at ss_0v9_0c (``signoff sim ... wakeup``).

Top plate pulled below ground when the drivers turned on
--------------------------------------------------------

In the first DAC cut each group had its own tri-state driver. When HIZ fell,
the pull-downs acted before the pull-up of bit 7 held its plate, so the top
plate followed the falling groups to about -0.5 V. The top-plate switch then
conducted from VCM and lost up to 29 mV of signal charge at ff, 1.1 V, with VIN
at VREF. The low rail of the drivers is now switched on late and through a
current-limited device, and the error is 0.1 mV.

Comparator edges stopped the simulator
--------------------------------------

The release stage and the set-reset latch switched in well under a nanosecond,
and ngspice stopped with a timestep too small in 2 of 300 runs, once after the
set-reset latch had flipped without cause. The snap devices are now 8 um long
and every logic node of the comparator carried 5 fF, which kept edges at a few
nanoseconds.

Those capacitors were ideal elements, which the drawn core cannot carry. With
them removed and nothing in their place, 3 of 30 offset runs at tt stopped,
each at the decision. Every logic node of the comparator and of the release
stage (ARM, DECP, DECN, SET, RESET, HOLD, HOLDB, CMPB, CMP, the latch outputs,
RAMPB and RELEASE) now carries the gate of an NMOS of 1u/1u, which the
schematic and the layout both hold, and 30 of 30 offset runs at tt passed on
the schematic.

Whole-converter runs without an operating point
-----------------------------------------------

At ss_0v9_0c and at 0.85 V the operating point of the whole converter failed
in every stepping method, and the transient that replaced it aborted. The
conversion and standby benches now ramp both supplies from zero in 20 us and
start the transient from zero (``uic``), as the circuit powers up.

Looser truncation tolerance broke the conversion run
----------------------------------------------------

ngspice tightens the truncation tolerance to 1 when XSPICE devices (the bridges
and sar_ctrl) are present. Raising it back to 3 or 7 would have cut the
conversion run to about a third, but every such run at ss_0v9_0c stopped with a
timestep too small during a comparator decision, with maximum steps from 0.3 to
5 us. The conversion bench keeps the tolerance of 1. A whole run at ss_0v9_0c then
takes 3 minutes 57 seconds on one thread (``signoff sim ... conversion
--corner ss_0v9_0c`` on 2026-12-25, beside its 0.85 V run on an otherwise
idle machine; 462 CPU seconds for both), and 5.7 to 7 minutes while the whole
sign-off runs eight simulations at once.

Booster bench stopped on a sharp clock edge
-------------------------------------------

With a 5 ns edge on CMP_CLKB behind 5 kOhm, the booster bench stopped with a
timestep too small exactly at the start of the fourth boost at tt and ff, with
the reference's cascode node named as the trouble. The operating state just
before the edge was normal, and the conversion bench, whose bridges give
0.3 ns edges, passes the same events. The booster bench now uses 20 ns edges,
which a cell driving the booster's input gates through its own resistance
also gives, and runs at every corner. The cause inside the simulator was not
found.

Booster bottom plate with no capacitance to ground
--------------------------------------------------

Once the estimated wire loads left the core's schematic, the booster's bottom
plate (BOOT) had no capacitance to ground. VAAB and BOOT, joined by 29 pF, then
hang on the channel of the bottom-plate driver alone, and when an edge in the
VAAB domain cut the timestep (the release snap, or the latch's decision)
ngspice stopped with a timestep too small, naming BOOT. The decision bench
with the real reference stopped at ff_1v1_70c, vcm 0.2, in 6 of 36 runs with
inputs moved by steps of 17 uV, each 5.5 us after the boost, at the release
snap. With 165 fF from BOOT to ground, the figure that the extracted layout
gives (Metal5 of the tiles over the substrate), none of the 36 stopped. The
core is now simulated as its extraction in every bench that judges it, and so
is the dac, whose booster's bottom plate gets 74 fF from its extraction.

Dac group lines coupled to the top plate
----------------------------------------

The first drawn array ran up to six Metal4 group lines under each row, out to
the edges of the plates, and led them out under the side dummies, then shorted
to TOP, and under the TOP spine. Each line coupled about 0.2 fF to TOP
whatever the size of its group, and the lines at the plate edges up to 0.8 fF,
so the 2-unit group weighed 2.26 LSB and the DNL on the extraction was 0.47
LSB at tt. The lines now keep 0.45 um inside the plate edges and leave the
array on Metal2 under a Metal4 VSS ring, and the buses of the small groups lie
furthest from the TOP spine. The extraction then gives 0.32 to 0.43 fF from
TOP to each unit's group net, and a DNL of 0.11 LSB at tt.

Dac dummies on the floating plates
----------------------------------

The dummies of that array were shorted to the TopMetal1 strip above them, 16
on TOP and 84 on REFP, and LVS dropped them. In the weights bench on the
extraction the weight of bit 7 read 126.92 LSB and the terminating unit 3.04
LSB at tt. The same netlist with those dummies moved to VSS read 127.88 LSB and
1.13 LSB, and with every coupling capacitor also removed the dummies alone
still moved the terminating unit from 1.02 to 4.8 LSB. A capacitor with both
plates on one net carries no charge, and the cause inside the simulator was
not found. The ring is now on VSS, so the TOP and REFP spines run between the
array and the side dummies, which stand 6.6 um from the outer columns instead
of 3.6 um.

Drawn reference that never started
----------------------------------

With the loop off, the idle detector's pull-up is fed from VP, which then
carries about 1 pA, and it must charge the wiring of VP and IDLE before the
start-up injector turns on. The schematic's estimated loads were 10 fF on VP
and 2 fF on IDLE. The first drawn reference had about 115 fF on VP and 50 fF
on IDLE, and at ss_0v9_0c after a 1 ms supply ramp with EN high its unit
current was still about 0.001 nA at 3 ms. The start-up row read 0.84%,
because it compares the current at 1.3 ms with the final one and both were
near zero, so the reference's own deck now judges the unit current 2 ms after
the ramp. The rows of devices now end beside the trunks, diodes and dummies
are joined in Metal1, and the VP and IDLE trunks lie beside VDD, which gives
63 fF on VP and 18 fF on IDLE. The loop then started 1.21 ms after the ramp
began at ss_0v9_0c, before the start-up row reads it at 1.3 ms, but in the
whole CI run of the models' configuration the decision deck, whose supply
rises in 20 us with EN high, found the core unbiased 250 us later at
ss_0v9_0c, common mode 0.2 V, in one of its six runs, and the preset and the
decision both failed. A 5 x 5 um cap_cmim from VDD to IDLE now lifts IDLE
with the supply ramp, so the injector starts the loop as soon as the supply
allows: 437, 621 and 802 us after a 1 ms ramp begins at ff, tt and ss. Once
the loop runs, the detector holds IDLE within 0.1 mV of VSS at every corner,
and the unit currents are those of the schematic.

Failed operating point left the comparator dead
-----------------------------------------------

Biased from the reference with enable high, the decision bench's operating
point failed at ss_0v9_0c in every stepping method, and the transient
operating point that replaced it left VAAB at 0 V, so every decision was
wrong. The decision, offset and booster benches now ramp the supply from zero
with ``uic``, as the conversion bench does, and wait 250 us for the reference
to settle before the first boost.

Offset search with long steps
-----------------------------

To shorten the offset bench, its maximum timestep was raised from 20 ns to
100 ns. Two thirds of the 30 samples at tt then ended at the edge of the search
range, because decisions were lost. At 40 ns every sample gave the figure of
the 20 ns run within one step of the search (0.06 mV), but sample 1 of the
fast corner stopped the simulator at its first decision (see the last note),
so the bench kept 20 ns, and the search was cut to 8 steps over plus and minus
15 mV (0.12 mV resolution) instead of 10 over 30 mV, which is more than seven
standard deviations of the offset at every corner.

Release snap stopped the whole-circuit run
------------------------------------------

The conversion deck at ss_0v9_0c, with its sixteen inputs moved by a third and
by two thirds of an LSB, stopped with a timestep too small in 1 of 2 runs of
the first cut (15.07 ms, 9.4 us after a boost, at the decision) and in 1 of 8
runs with the extracted core (the 0.85 V run with inputs two thirds of an LSB
up, 10.15 us after a boost, with RELEASE at 0.57 V and rising). Both times no
logic output was changing: the bridges' 0.3 ns edges come only at the falling
clock edge, 31 us away. In the second case the stop came as the snap of the
release stage began. Its bypass device (xi1f) pulls I1S, a node of a few
femtofarads, to ground once RELEASE passes its threshold, and the loop through
xi1n and xi2p then closes within tens of nanoseconds. ngspice cuts the step to
follow it, fails to converge, and cuts it further until it gives up. In the
decision bench with the schematic core, at ff_1v1_70c and with the clock phase
and the input moved over 216 runs, 4 runs stopped with xi1f 8 um long and none
with 16 um. xi1f is now 16 um long, which stretches the snap but still turns
the precharge off within a microsecond, and ``make conversion-shifted`` ran
all eight conversions (four input sets, at 0.9 V and at 0.85 V) through.

Rare stops at the decision at the fast corner
---------------------------------------------

The offset bench on the extracted core at ff_1v1_70c (its earlier search of
10 steps) stopped in 2 of 96 samples, seeds 1 to 48 once with a 40 ns and once
with a 20 ns maximum step. Each stop came at a decision while the set-reset
latch flipped, with ngspice naming the boosted latch's tail. That is about one
stop in a thousand comparator cycles. ngspice gives the same result for the
same deck, so a run of the sign-off either stops every time or never, and in
the clean-clone CI run of commit 9c00211 none did. The cause inside the
simulator was not found, and the hazard stays for decks that change. The
decision bench ran 432 cycles at ff_1v1_70c with the clock phase and the input
moved, and none stopped.

CI over its CPU budget with the model bench
-------------------------------------------

With the model bench (block decks and the sixteen-input conversion at each
corner) and the dac fault, which reruns that bench at every corner, the
clean-clone CI run of commit 019ec5d took 181 CPU-minutes against 150, and
26 minutes on 8 cores. The offset samples alone took about 89 minutes of run
time, forced by their 20 ns maximum step.

With every sample and decision of the offset and decision rows run at 40 ns,
the offset sigma at tt moved from 2.034 to 2.036 mV, the slow corner's stayed
at 1.704 mV, decision times moved by less than 10 ns, and none stopped at tt or
ss, but sample 1 at ff stopped at its first decision. At 50 ns, 4 of the 15
samples at ff stopped, while tt and ss again ran through. The same sample at
ff ran through at 20, 30, 35 and 50 ns, and at 40 ns with a tighter truncation
tolerance, so the stops depend on the exact sequence of steps rather than on a
limit of the circuit. With 40 ns at tt and ss and 20 ns kept at ff, and both
configurations run side by side, the clean-clone CI run of commit 75e17a0 still
took 156 CPU-minutes, because the two configurations on 8 cores slowed each
run (an offset sample at tt took 56 s, against 47 s in a run of one
configuration).

A trial of 30 ns at the fast corner ran its 15 offset samples through in a
scratch configuration that had lost the project's simulator options (gear
integration, reltol of 1e-4), so it proved nothing. In the clean-clone CI run of
commit 53b0e74, with the options, sample 4 at ff stopped at 0.82 ms, and the
run failed. The offset and decision decks now take 40 ns at tt and ss and keep
20 ns at the fast corner's 1.1 V, which is how both ran in the passing run of
commit 75e17a0. The model bench finds the offset without mismatch, a fraction
of a millivolt, by a search of 5 steps over plus and minus 2 mV and fails when
the result lies at the edge of that range. The two configurations run one
after the other again, so that no core carries two runs.

That run of commit bbf90bc took 137 CPU-minutes, and two more clean-clone runs
of the same benches took 143 (ce5fcec) and 158 (a97ffc3): the machine's speed
varied by about 15% between runs (a conversion took 325 s in the first and 408 s
in the last), so the budget had no margin. The cause was the dac fault's rerun
of the model bench at three corners, about 23 minutes of run time, two thirds
of it in sixteen-input transistor conversions whose first code already missed
by 64 LSB. The model bench now runs its block decks first, then the model on
the conversion deck's own input levels, and only then the transistor
conversion, which it reads code by code from sar_ctrl's lines on the log and
stops at the first code more than 4 LSB from the model's. The signed-off decks
are unchanged, and the clean-clone CI run of commit 6b393b9 gave the same
figures in every row, with each of the fault's three runs stopped after one
conversion; it took 130 CPU-minutes and 19 min 22 s.

Weights from readings with the drivers off
------------------------------------------

The first weights deck subtracted from each reading a reading of the same
sample with the drivers left off. With the bottom plates floating, TOP sits
about 17.5 mV below REFP, and that level moves by about 0.2 mV per LSB of
input, so the subtraction cancelled within each carry but moved the plate gain
by 5%, which would have put every carry near 1.05 LSB. A gain taken from two
samples 1 LSB apart moved by up to 0.5% with the time step, and a second code
applied one clock after the first read 0.2 to 0.5% of a carry lower, because
the floating top plate drifts. The deck now applies both codes of a carry on
one sample, 1 us apart, reads each 10 us after its own edge, and takes the
gain from a 16 LSB step, which read the same at 1 us and 5 us steps.

Plate gain read far from the common level
-----------------------------------------

The weights deck then took the plate gain from code 128 sampled at 120 and
136 LSB. Under the planted dac fault, code 128 switches the 64-unit group, so
TOP sat about 240 mV below VCM, where the plate's load is not the one near
VCM. The gain read 0.975 against 0.946, every weight shrank by 3%, and the
model's codes missed the transistors' by 8 LSB at tt. The gain pair is now
code 16 at 8 and 24 LSB, which no error in the high groups can move.

Carries read far from the common level
--------------------------------------

With the gain pair mended, the swapped array's codes 64, 127 and 128 were
still read about 63 LSB from VCM, because no one sample puts both codes of a
carry near VCM when the carry is 65 or -127 LSB wide. Bit 7 read 63.07 LSB for
64 units at tt, and the model missed the transistors by 2 LSB at ff. The deck
now reads any carry code that lands more than 2 LSB from VCM again, on a
sample of its own at the input level that its first reading implies, at most
twice. Bit 7 then read 64.001 to 64.024 LSB at the three corners, and a sound
array takes no second pass.

Logic at 0.9 V stopped the simulator
------------------------------------

The routed sar_ctrl has 221 cells and 1,922 transistors. With ngspice's default
tolerances a latch inside a flop flipped within one time step, because the
cells' inner nodes hold about 1 fC, below the default charge tolerance of
10 fC. Trapezoidal integration rang on the supply current, and second-order
gear steps ran into NaN solutions at clock edges, since the PSP model has no
voltage limiting. Backward Euler with a charge tolerance of 1e-16 C gave the
right states but advanced only 60 us of a 2.4 ms run in 14 CPU-minutes. Gear
with KLU, time points every 2 ns for 20 ns after every source edge and a 10 us
maximum step ran through twice in about 7 minutes with every compared bit
matching the RTL, while the same deck with the maximum step written as 1e-05
stopped on a NaN at 301 us every time. A 1 fF shunt capacitor on every node
(the simulator's cshunt option) stopped with a time step too small on the CMP
input at 520 us after 1.7 CPU-minutes. The run is kept as ``make gate-level``
outside CI and stands in the pending list.
