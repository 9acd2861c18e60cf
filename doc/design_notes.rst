==============================
swecal design notes
==============================

Each design failure met while the stage was built is kept here with its cause
and its fix. Figures name the bench and corner that gave them, and all are
from schematic netlists unless stated.

1. Blocks
=========

1.1 Tail headroom at slow_hot
-----------------------------

The first tail device left less than 0.1 V between its Vds and Vdsat at
slow_hot, where the constant-gm bias raises every overdrive. The tail was
widened to 80/2 um (2 uA/um at 160 uA), which brings its Vdsat to about
0.32 V at slow_hot, inside the 0.38 to 0.45 V tail drain window. Run:
ota_ac at every corner, with the Vds - Vdsat listing in its log.

1.2 Beta-multiplier resistor scaled wrongly
-------------------------------------------

The first rppd resistor of the beta multiplier was scaled from the wrong
current, so the branch current came out far from its target. It was resized
to 25 kOhm (1/98 um) for 5 uA a branch. Run: bias_startup at typ.

1.3 PMOS load length and untrimmed offset
-----------------------------------------

With short PMOS loads the kit's absolute length mismatch made the loads a
large share of the untrimmed offset. The loads were lengthened to 1.5 um at
the same W/L. Run: ota_ac with 40 mismatch samples at typ, OTA input
offset sigma 1.06 mV.

1.4 Ready flag before the current on a supply ramp
--------------------------------------------------

On a slow AVDD ramp bias_ok rose while the PMOS mirror still had no
headroom, so the flag reported a bias that was not there. A supply check
(hdet, lowv) was added that holds the flag low until a PMOS copy of the
branch current has headroom above a diode. Run: bias_startup at typ.

1.5 DC servo of the OTA benches
-------------------------------

The open-loop OTA benches need servos to hold the outputs. The first
servos left one DC path open and then had too much gain, which disturbed
the measured loop gain. A common-mode servo then stood in for the CMFB at
every frequency, because an open output common mode left the AC matrix
close to singular at the hot corners. That ideal source hid the CMFB from
the gain and loop benches, so both now load the OTA with the real cmfb held
in its amplify state (phi2 and phi1b high). vbp_load then sees only
capacitors, and its operating point is set through 1 Gohm from a buffered
error filtered at 1e9 s, so that the servo has no gain at any analysed
frequency. The gain moved by less than 0.2 dB from the figures with the
ideal source, and the phase margin rose by up to 2.2 degrees under the
heavier output load of the CMFB capacitors. Runs: ota_ac and loop at
every corner, schematic (73.2 to 74.6 dB, 82.6 to 85.0 degrees).

The same filter on the servo of cmfb_loop was tried and undone. That
bench breaks the loop at vbp_load, where the filtered servo left only
1 Gohm to AC ground, and the reader refused the loop gain at 1 Hz as not
positive. cmfb_loop keeps its servo live, so the CM gain that it prints at
1 Hz includes the servo. How much the servo moves the phase margin was not
measured (cmfb_loop, typ, schematic).

1.6 Operating point with uic in the start-up bench
--------------------------------------------------

The start-up bench first failed its operating point when started with
uic. It now starts from a solved operating point in power-down and
releases bias_pd in the transient. Run: bias_startup at typ.

1.7 Floating node in the start-up pull-up
-----------------------------------------

The start-up pull-up was three long PMOS in series with their gates on
bias_pd. In power-down both inner nodes floated, and when bias_pd fell the
solver drove one of them to -11 V and stopped with "timestep too small"
at the first clock after reset. The stack now has its gates on avss, so
its nodes are always tied, and a short PMOS switch on bias_pd opens it in
power-down. The start-up time at typ fell from 42.7 ns to 9.4 ns
(bias_startup, typ), because the stack is now charged when power-down
ends.

1.8 CMFB loop record too short
------------------------------

The common-mode loop has its dominant pole below 1 kHz, so a sweep from
1 kHz started at -58 degrees and the phase margin reader refused it as a
loop gain that is not positive at DC. The sweep now starts at 1 Hz. Run:
cmfb_loop at typ, 81.8 degrees in the phi1 load.

1.9 Operating point of the powered-down bias at slow_cold
---------------------------------------------------------

The start-up bench failed its operating point at slow_cold, where copies
of bias_gen sit in power-down at full supply. Several nodes of the flag and
reference branches are left open by every device in power-down, and at
-40 C the kit's leakage is too small to define them. The bench first added
1e14 ohm from every node to ground. bias_gen now has a small pull on each
of those six nodes (hdet, lvh, okp and cmir low, lowv and refc high), each
at the level that its other devices imply in power-down, and the bench
option is gone. The pulls leak 9 to 78 fA in operation (ota_ac operating
point, typ). Run: bias_startup at every corner, schematic, start-up 6.5 to
15.0 ns and bias_ok rising at 2.00 to 2.29 V of AVDD.

1.10 Negative power-down current in the start-up log
----------------------------------------------------

The power-down supply current printed by the start-up bench came out at
-0.47 nA (typ) and -0.90 nA (slow_cold). It was read at 0.9 us, after the
other copies of bias_gen had started and moved the shared vcm node, which
couples into the powered-down copy through the n-well capacitance. The
current is now read at the operating point (8.6 pA at typ, 7.9 nA at
fast_hot). No row depends on the line. Run: bias_startup at every corner.

1.11 Loop gain that depended on the solver
------------------------------------------

With the real CMFB in the loop bench, the loop gain came out with spikes
of up to 100 dB above 1 MHz at ff, 125 C and 3.0 V, and a negative phase
margin was read there. A raised pivot threshold or the KLU solver moved
the fault to other corners. The loop was broken by 1e6 H inductors and
1e-3 F capacitors, whose admittances span so many decades that the AC
matrix was badly scaled. The DUT gates now follow the summing nodes
through a filter at 1e9 s, which closes the loop at DC only, and take the
test signal from an ideal source. The curves are smooth at all nine
corners and crossings, with the phase margin within 0.3 degrees of the
good runs of the old break. Run: loop at the five corners and the four
crossings, extracted core, 82.6 to 84.9 degrees.

2. Logic in the whole circuit
=============================

2.1 Two rising edges for every clock edge
-----------------------------------------

In the first whole-circuit run the search took 5 to 7 clock cycles a bit
instead of 10, and done rose 72 cycles after reset. The input bridges give
x while a signal is between their thresholds, and Verilog counts both 0->x
and x->1 as rising edges, so the counters often advanced twice a cycle.
The d_cosim wrapper now reads x as 0, which leaves one edge a clock. The
stand-alone Icarus bench never showed it, because its clock has no x.

2.2 Logic not loaded in the drift bench
---------------------------------------

The drift bench builds its own decks from the stage bench. When the stage
bench moved its logic and loads into a shared include, the d_cosim path in
that include kept $ROOT, which only signoff fills in, and the logic never
loaded, so every drift sample stopped with "signal never rises". drift.py
now writes out the includes that use $ROOT. The next CI run from a clean
clone failed the same way, because ngspice lowercases the d_cosim path and
the clone's folder had capitals. drift.py now links the logic into each run
folder under a lowercase name, as signoff does, and fails a run in which
d_cosim reports a file it cannot open.

3. Simulation time
==================

3.1 Whole-circuit run time
--------------------------

The first whole-circuit setup (reltol=1e-4, 2 ns step limit) simulated
2 us of the stage in 93 s at typ, about 16 minutes for the whole record,
against a target of 3 minutes. Three attempts were made, each a full stage
run on one thread (schematic).

1. ngspice cuts trtol from 7 to 1 whenever an XSPICE device is present,
   which makes the truncation error control seven times tighter than in
   the block benches. The deck restores 7 with the control variable
   xtrtol, because d_cosim hands inputs to the logic only on accepted
   steps. With the charge tolerance raised from 1e-14 to 1e-13 C as well,
   because the many small internal nodes of the kit's MOS models held the
   step near 0.3 ns at every phase edge, the run took 5.3 minutes at typ.
2. reltol=1e-3 with a 20 ns step limit took 4.1 minutes at typ, and gave
   the same offset within 11 nV and the same settled output within 10 uV.
   It stopped the solver with "timestep too small" at fast_cold in the
   middle of the search, so it was not kept.
3. reltol=1e-4 and chgtol=1e-13 with the 20 ns step limit took 5.0 minutes
   at fast_cold and ran to the end.

The row stays open on the pending list. The remaining lever is the device
count, since each iteration evaluates about 540 kit MOS models, of which
the 13 level shifters, their buffers and phase_gen are about 60%.

3.2 Solver stops at supply ramp
-------------------------------

With both supplies ramped together from zero, the 13 level shifters and
the latch resolved from balance as AVDD passed their thresholds, and the
solver stopped with "timestep too small" at slow_cold, slow_hot and
fast_cold. The benches now raise DVDD first and ramp AVDD from 0.1 us to
0.4 us, so that every shifter input is defined when its latch gets a
supply. rst_n is still released only after AVDD is at its final value.

3.3 Solver stop in a mismatch sample
------------------------------------

With a 20 ns step limit throughout, mismatch sample 3 at typ stopped with
"timestep too small" at 0.74 us, while vbp_ref and the top plates of the
CMFB refresh capacitors fell from above AVDD as the bias started. The
same sample ran through with a 2 ns limit. The stimulus now carries a
breakpoint grid of 2 ns from 0.5 us to 2.0 us, so the short steps are
kept only while the bias and the common mode start. With it, all ten
samples at typ ran to the end (stage, typ, ten mismatch samples,
schematic, offset -39 to +49 uV, codes 107 to 148).

3.4 Start-up bench held to a 1 ns step
--------------------------------------

The start-up bench gave no step limit, so ngspice took the 1 ns print step
as its largest time step, and the 14 us record took 3.2 minutes at typ. With
a 5 ns limit it took 2.0 minutes, and gave 9.18 ns against 9.21 ns of
start-up and the same 2.117 V of AVDD at bias_ok (bias_startup, typ,
extracted core, signoff sim). A 20 ns limit took 1.8 minutes at slow_hot and
gave 14.88 ns against 14.86 ns and the same 2.166 V, and it moved the final
tail current of the ramp copy by 0.8%, which no row reads. The 20 ns limit
is kept, because CI ran over its 30 minutes (section 3.7).

3.5 Shorter untrimmed record
----------------------------

The untrimmed bench ran 4 us with its two measured conversions at 3.7 and
3.9 us. With the conversions 1 us earlier the record ends at 3 us and takes
1.07 minutes against about 1.4. Two mismatch samples at typ gave -0.6366
and +0.3319 mV against -0.6322 and +0.3381 mV of the 4 us record
(untrimmed, typ, extracted core, signoff sim and CI run), a shift of about
6 uV, so the untrimmed bench keeps the shorter record. The drift bench's
hot run had used the same deck, and in the next CI run its figure moved to
-233.9 to +148.0 uV against -98.2 to +104.6 uV, because at 125 C the output
common mode still moved a conversion at 2.7 us by up to 136 uV (sample 10,
hot offset -210.9 against -75.3 uV). The hot run therefore keeps the 4 us
record, from a stimulus of its own (drift_hot). A start at 1.6 us was tried
for the untrimmed bench too, which moved the two samples by 11 and 14 uV
and saved only a tenth, so it was not kept.

3.6 DAC weights in one DC sweep
-------------------------------

Every code of the DAC bench is a fresh operating point that needs gmin
stepping, so the bench takes about 50 s at typ. Setting the code sources
with alter in place of alterparam and reset gave 43 s. One .dc sweep of a
code source over 0 to 255, with the bit drivers computed from it, still
took gmin stepping at each of its 258 points and ran 9.7 minutes, so the
bench keeps its list of operating points. Both tries gave the same weights
to five digits (dac_weights, typ, extracted core, signoff sim).

3.7 CI over 30 minutes with the model bench
-------------------------------------------

The first clean-clone CI run with the model bench took 32.4 minutes: 25.1
minutes for the rows and 7.0 for the planted faults. The DAC fault reruns
the model bench at all five corners with two jobs, and each run took 2.0 to
2.7 minutes with its block runs one after another. The model bench now runs
its block benches side by side (four at once) and its search in four
chunks, which took the slow_cold run from 160 s to 67 s with the same
figures (model, slow_cold, extracted core, signoff sim). The noise bench is
run only inside the model bench, which prints its figures. The held-code
bench ends on a 0.4 us amplify phase in place of 1 us, with the same
settled output of 0.99939 V at slow_cold, and the model's long phase
follows it. The latch bench takes a 100 ps step limit and the start-up
bench 20 ns.

The next clean-clone run took 31.4 minutes, 27.8 for the rows and 3.3 for
the faults. Its rows were bound by the drift bench, whose last two samples
started only when the other eight had finished and ran alone for the last
six minutes. The drift bench's calibration record now ends at 14.71 us,
after the two zero-input conversions that it reads and before the input
steps, and the switch bench takes a 2 ns step limit, which gave the same
figures as 1 ns at typ and slow_cold. The drift bench was also listed first
in the configuration, which did not change when its runs started, so it is
back in its place.

The third clean-clone run, on the commit that made these changes, took
29.2 minutes, 25.9 for the rows and 3.0 for the faults, with every row met
and the drift figure back at -98.2 to +104.6 uV. signoff starts the benches
in the order of the rows of the specification, so the drift bench still
starts after the untrimmed bench, and the margin to 30 minutes is small.
The next clean-clone run, after a refactor of the scripts that left every
deck the same byte for byte, took 32.4 minutes, 28.8 for the rows and 3.3
for the faults, with 229 CPU minutes against 211. Run to run the machine
varies by about three minutes, so the 30-minute target is not held, and it
stands on signoff/pending.

3.8 Solver and record of the whole-circuit benches
--------------------------------------------------

ngspice's own count (rusage) of the stage run at typ showed 82,463 Newton
iterations over 23,042 time points, of which 4,004 were rejected, and 81%
of the time in the device load: about 2.8 ms an iteration for some 660 kit
MOS models. Solver settings were run on the deck of the last CI run (stage,
typ, extracted core, one thread each, four runs side by side, full 16.11 us
record):

==========================================================  ========  ==========
Setting                                                     Run time  Offset
==========================================================  ========  ==========
gear, reltol=1e-4, chgtol=1e-13 (as it was)                 4.7 min   21.13 uV
gear, abstol=1e-10, vntol=1e-5                              4.6 min   21.13 uV
trapezoidal                                                 4.2 min   21.22 uV
gear, reltol=3e-4                                           3.8 min   21.14 uV
trapezoidal, reltol=3e-4                                    3.1 min   20.92 uV
gear, reltol=3e-4, chgtol=3e-13, abstol=1e-10, vntol=1e-5   3.0 min   21.91 uV
trapezoidal, reltol=3e-4, abstol=1e-10, vntol=1e-5          2.8 min   20.91 uV
trapezoidal, reltol=1e-3, abstol=1e-10, vntol=1e-5          2.3 min   21.82 uV
chgtol=1e-12 (gear or trapezoidal), chgtol=3e-13 with       stopped   --
trapezoidal and reltol=3e-4
==========================================================  ========  ==========

Settings not named keep reltol=1e-4 and chgtol=1e-13. The larger charge
tolerances stopped with "timestep too small" at 5.4 us. In an earlier pair
of runs with two threads each, the KLU solver took 6% longer than the
default one. The fastest setting was run at all five corners and ten
samples: it stopped the solver at slow_hot, fast_cold and in five samples,
and at slow_cold it turned the first decision of the search, which ended
on code 130 with -232.5 uV against code 127 and +20.3 uV. A decision that
turns on a residual of a few tens of microvolts needs the Newton tolerance
of reltol=1e-4, so reltol stays there. The settings with reltol=3e-4 were
run at typ only and are not taken.

Trapezoidal integration with reltol=1e-4 ran at the five corners and ten
samples with the same trim code in every run as the last CI run, offsets
within 0.75 uV and settled outputs within 5 uV of it (stage, all corners
and samples, extracted core, signoff sim, with the last amplify phase cut
to 0.4 us in that run and put back to 1 us after; the typ run with 1 us
gave the same offset and settled output). The whole-circuit benches
(stage, untrimmed, held, and the drift decks built from them) use it; the
power-up bench of make powerup was not run again and keeps gear, and the
linearity record (make linearity, held bench) was made with gear and was
not run again. The untrimmed sigma came out at 0.8338 mV against 0.834,
and the drift at -99.0 to +104.7 uV against -98.2 to +104.6 (untrimmed
and drift, typ, twenty and ten samples, signoff sim); the held run of the
model bench gave 0.99933 V against 0.99934 (model, typ, signoff sim).

The records were shortened where nothing was read. The calibration ends at
12.05 to 12.45 us in every stage run, and the stage bench waited until
14.4 us for its first zero-input conversion; it now reads the conversions
at 13.4 and 13.6 us, which moved no offset by more than the solver change
did, and keeps the 1 us amplify phase on which the settling is read. The
drift bench reads its 27 C offset from the conversions at 12.8 and 13.0 us
and ends its record at 13.11 us; the base offsets came out within 0.05 uV
of the stage bench's at 13.4 and 13.6 us. With eight runs side by side, a
drift sample took 3.5 minutes of calibration and 1.2 of hot run against
5.5 and 1.6 in the last CI run, and an untrimmed sample about 1 minute.

The stage run at typ alone took 254 s (signoff sim of the stage at typ, as
make typ runs it), against 4.9 minutes before; the 3-minute target stays
open on signoff/pending.

The clean-clone CI run on the commit that made these changes (befd8a0)
took 23.1 minutes, 20.1 for the rows and 2.7 for the faults, with 169 CPU
minutes against 229, and both configurations passed. Under CI's load a
stage run took 4.2 minutes on average against 5.7, and a drift sample 4.5
against 7.1. The 30-minute target is met, and its row is off the pending
list.

3.9 CI time with the modes after start-up
-----------------------------------------

The modes add the background bench (five runs of about 4 minutes) and
background searches to the model bench, which CI runs ten times with the
planted DAC fault. The model's search step took about 50 s on four threads
with 32 searches a draw, against 6 s without them, and about 18 s with the
8 searches that the bench now runs (section 8.2), which saved some 20 CPU
minutes before the first CI run.

The first clean-clone CI run with the modes (commit c16e251) took 29.9
minutes and 210.7 CPU minutes, 26.2 minutes for the rows and 3.4 for the
faults, and both configurations passed. signoff starts the benches in the
order of the rows, and the background rows stood after the block rows of
the project, so the five background runs started last, 21.7 minutes into
the run, and ran for 4.5 minutes with the block benches already done. The
rows of the modes now come ahead of the block rows. The
next clean-clone run (commit 764e2b1), with the same decks and the same
figures, took 28.1 minutes and 207.1 CPU minutes, 24.8 minutes for the rows
and 3.0 for the faults, and both configurations passed. The background runs
started 19.4 minutes into it against 21.7 in the first run, and the block
benches ran beside them. The CPU time fell by 3.6 minutes with the same
decks, which is within the spread of the machine, so the order of the rows
bought most of the 1.8 minutes, as far as two runs show. The run on commit
2193cc3, whose logic had been restructured with the same outputs, gave the
same figures but for the flow's and took 26.8 minutes and 196.3 CPU
minutes, 23.5 minutes for the rows and 3.0 for the faults. The run on
d3fd508, which changed only two tests after it, gave the same figures and
took 29.4 minutes and 211.3 CPU minutes for the same work, so the machine
alone spreads the CI time over some 2.6 minutes, and the margin to 30
minutes is small.

3.10 Merged fingers in the whole-circuit runs
---------------------------------------------

Magic extracts one kit device a finger, so the core's 9 devices came to 120
in every stage run, and the drawn network would have added 82 for its 25.
make merged now takes Magic's extraction of each drawn block from the
block's own configuration (signoff extract) and merges the fingers that
share gate, bulk, length and both channel nodes into one device with the
sum of their widths, junction areas and perimeters and ng set to their
count. Dummies with every terminal on one net are dropped, and every
parasitic capacitor is kept. The stage configuration simulates these
netlists (extracted), and signoff matches each of them to its schematic.
The stage bench at typ took 4.4 minutes with the core extracted finger by
finger and 3.55 minutes with it merged, run side by side on one thread
each, with the same trim code and offsets 0.04 uV apart. With all three
blocks drawn and merged it took 3.58 minutes (stage, typ, signoff sim).

A merged device draws one length error of the kit's mismatch model, as the
schematic does, where the fingers had drawn one each and averaged them.
The model's OTA offset sigma at typ went from 893 to 988 uV, and its
untrimmed sigma, with the other two blocks drawn as well, from 1.09 to
1.20 mV (model, typ, 1000 draws, signoff sim against the last CI run). The
mismatch figures of the merged netlists are therefore the more pessimistic
ones.

The clean-clone CI run of 8167afc, with all three blocks drawn and merged,
the network's and the CMFB's configurations and the background bench at a
10 ns step (section 9.8), took 26.9 minutes and 182.2 CPU minutes, against
29.4 minutes and 211.3 CPU minutes on d3fd508 with the core alone drawn
finger by finger. The rows of the stage took 21.1 minutes and its faults
3.1. Over the runs of the benches, the stage took 54.0 CPU minutes against
63.8, the drift samples 45.1 against 51.3, the untrimmed samples 18.1
against 21.7, and the three block benches that hold the core (bias_startup,
dac_weights and sc_switch) 11.9 against 21.5, while the background bench
took 20.1 against 20.3 with its shorter step. A stage run under CI's load
took 2.7 to 3.3 minutes at the five corners, 2.7 at slow_hot.
make typ took 3.5 minutes alone on the design machine with the three
blocks merged, against 4.2 minutes with the core extracted finger by
finger, so the 3-minute target of the stage bench stays open.

4. Mismatch
===========

4.1 Offset drift over mismatch
------------------------------

The stretch row on the offset change from a 27 C calibration to 125 C,
with the code held, is missed over mismatch: 10 samples at typ gave
-245 to +194 uV, three of them outside 200 uV (drift, typ, ten mismatch
samples, schematic, CI run). Without mismatch the change is 0.7 uV.

To tell the trim from the OTA, sample 5 (-245 uV) was run again with
the untrimmed bench by hand. With its code 107 held at 27 C it gave
12 uV, against 19 uV from the stage bench, so both benches see the same
mismatch draw. At code 127 with rounding on it gave -1.553 mV at 27 C
and -1.786 mV at 125 C, a change of -234 uV. The drift is therefore the
mismatched OTA's own, and the trim current adds only about -11 uV. Its
size does not follow the size of the offset (sample 6 moved by 194 uV
with a trim of only 4.5 LSB), so it comes from mismatch terms whose
input-referred value changes with temperature, such as the current
factor of the pair and the load currents, whose weight grows with the
overdrive as the mobility falls.

The terms were then sized one at a time with a copy of the ota_ac bench
that adds a 1 mV source in series with one gate, or a current of 1% of
the branch current across one device, and reads the input-referred
offset at 27 C and at 125 C (typ, schematic, run by hand and not kept).
The figures per unit term follow.

.. list-table::
   :header-rows: 1

   * - Term
     - 27 C (uV)
     - 125 C (uV)
   * - Pair Vt, 1 mV
     - -1000
     - -1000
   * - Load Vt, 1 mV
     - -792
     - -765
   * - NMOS cascode Vt, 1 mV
     - -18
     - -17
   * - PMOS cascode Vt, 1 mV
     - -3
     - -3
   * - Load current, 1%
     - -1009
     - -1327
   * - Pair current, 1%
     - +999
     - +1315

The bias holds the pair's gm constant while its current rises by about
30% at 125 C, so every current-factor term, referred to the input as
(dbeta/beta) I/gm, grows by about 32%, while the threshold terms stay. The
kit draws an absolute length error of 3 nm for each device, not scaled by
area, which is 0.2% of beta at the 1.5 um length of both the pair and the
loads. That gives about 280 uV a term and some 130 uV rms of drift for a
schematic device of many fingers, which carries one draw. A proxy of the
same 10 samples (untrimmed bench at typ and at 125 C, schematic) gave
141 uV rms.

The extracted core has one kit device a finger, and the kit draws the
length error of each independently, so the current-factor terms shrink
by the square root of the finger count (8 to 16). With the drawn core in
the stage, the row is met: -98 to +105 uV over the ten samples (drift,
typ, ten mismatch samples, extracted core, CI run). Its calibrated offsets were
-45 to +35 uV and its codes 102 to 135. The schematic figure is kept
above as the case in which the length errors of all fingers move
together.

One attempt was made on the schematic, in a copy of the project, with the
same ten samples of the present netlist, which gave -172 to +343 uV before
the change (drift, typ, ten mismatch samples, schematic). The draws differ
from those of the CI run above, because the netlist has since changed.

1. PMOS loads at 320/3 um with 32 fingers in place of 160/1.5 um with 16,
   and the load reference of bias_gen at 20/3 um, which keeps W/L and the
   current density and halves the length term of the loads. The drift came
   to -85 to +190 uV (drift, typ, ten samples, schematic), and the untrimmed
   sigma of the proxy fell from 1.32 to 1.17 mV. Gain (73.5 to 74.9 dB) and
   loop phase margin (82.6 to 85.0 degrees) at the five corners, the CM loop,
   the trim step and the stage at typ and slow_hot stayed met. The load gate
   capacitance on vbp_load grew from about 1.5 pF to 5.9 pF.

The change is not taken into the drawn core, because the drawn core meets
the row without it, and the schematic margin it gives is only 10 uV for
four times the load gate area and a redraw of the load rows.

5. Drawn core
=============

The core is drawn by a Magic script from the kit's device generators. Each
device of the input pair is four units of two 11.25 um fingers, placed ABBA
over BAAB with a dummy at each row end, and the PMOS loads are drawn the
same way with four-finger units. The input pair went from 10 to 8 fingers a
device for that split, at the same W and L (ota_ac, typ, schematic, 74.46 dB
with 10 fingers and 74.52 dB with 8). The drawn core measures 44.9 by
98.4 um and passes DRC and LVS (signoff run of the core's configuration).
The estimated wire loads of the analog top level all stand for wires
between blocks, so none was removed when the extracted core came in.

5.1 Second unit refused by the generator
----------------------------------------

A second generator call with the same parameters at the same box stopped
with "Can't place a cell on an exact copy of itself". Each unit is now
generated at a parking box far outside the cell and moved into place.

5.2 Diffusion off the cell origin
---------------------------------

With only the top gate contact drawn, the generator puts the diffusion
0.095 um below the subcell origin, and the first rows were placed that far
off their wires. Units are now placed by their diffusion centre.

5.3 Row width counted the dummies once
--------------------------------------

The row width left out one dummy, so the right dummy overlapped the last
unit, and Magic reported four problems while writing the GDS. The formula
now counts both.

5.4 Script errors that still gave a GDS
---------------------------------------

Magic exits 0 after a Tcl error, so a broken script could leave an old
GDS in place. The gds target removes the file first and fails when it is
not written again.

5.5 Unequal input parasitics
----------------------------

The first wiring gave 5.18 fF from inp to xn against 4.49 fF from inn to
xp. Swapping the drain buses in the upper row of the pair and stretching
the pair trunks brought these to 6.33 and 6.24 fF (signoff extract of the
core). The same swap in the load rows made vbp_load to yn and yp worse
(9.38 against 11.47 fF) and was undone there. Smaller differences remain
on low-impedance nodes (avdd to yn 10.82 fF, to yp 11.46 fF).

5.6 Rule script as a bench of the core's configuration
------------------------------------------------------

The own LU.b and wide-metal figures were first a command bench of the
core's configuration. A configuration of kind analog asks a command bench
for its cell, and then refuses figures from a command that never reads
the netlist, which a GDS measure never does. The bench now sits in the
stage configuration, as the logic bench does, with no corners, and judges
the GDS that the stage configuration simulates extracted.

6. Records outside CI
=====================

6.1 Crossings of the ranges
---------------------------

make crossings runs every block bench once at four crossings that the
ranges allow and that no corner covers, and level_up at its own crossing.
All use the extracted core where the bench holds it. The crossings are
the following.

.. list-table::
   :header-rows: 1

   * - Name
     - MOS
     - Passives
     - Temperature
     - AVDD, DVDD
   * - x_slow_cold_bcs
     - ss
     - bcs
     - -40 C
     - 3.0 V, 1.08 V
   * - x_fast_hot_low
     - ff
     - bcs
     - 125 C
     - 3.0 V, 1.08 V
   * - x_slow_hot_bcs
     - ss
     - bcs
     - 125 C
     - 3.0 V, 1.08 V
   * - x_fast_hot_wcs
     - ff
     - wcs
     - 125 C
     - 3.0 V, 1.08 V
   * - x_shifter
     - ss
     - wcs
     - -40 C
     - 3.6 V, 1.08 V

Slow and cold with wcs passives is the slow_cold corner itself, so the
cold crossing takes bcs passives. Every row that a block bench carries
was met at every crossing, as the next table shows.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - x_slow_cold_bcs
     - x_fast_hot_low
     - x_slow_hot_bcs
     - x_fast_hot_wcs
   * - ota_ac, gain (dB)
     - 74.28
     - 73.12
     - 72.76
     - 74.00
   * - loop, phase margin (deg)
     - 83.4
     - 83.3
     - 83.9
     - 84.3
   * - cmfb_loop, phase margin (deg)
     - 79.6
     - 80.8
     - 79.6
     - 80.6
   * - bias_startup, start-up (ns)
     - 8.86
     - 13.70
     - 16.13
     - 12.98
   * - bias_startup, AVDD at bias_ok (V)
     - 2.34
     - 1.99
     - 2.28
     - 1.88
   * - dac_weights, LSB (uV)
     - 69.70
     - 70.90
     - 69.61
     - 70.99
   * - dac_weights, carry DNL (LSB)
     - -0.002
     - -0.004
     - -0.004
     - -0.004
   * - dac_weights, rounding shift (LSB)
     - 0.501
     - 0.501
     - 0.501
     - 0.501
   * - shifter_delay (ns)
     - 1.79
     - 2.12
     - 2.62
     - 2.12
   * - latch_check, wrong decisions
     - 0
     - 0
     - 0
     - 0
   * - sc_switch, gate errors
     - 0
     - 0
     - 0
     - 0
   * - sc_switch, non-overlap (ns)
     - 2.27
     - 2.29
     - 2.28
     - 2.29

The whole stage was run at the three hot crossings at 3.0 V, which hold
the PMOS headroom case of R6 (stage, extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - x_slow_hot_bcs
     - x_fast_hot_low
     - x_fast_hot_wcs
   * - Offset after calibration (uV)
     - 21.1
     - 22.1
     - 21.1
   * - Trim code
     - 127
     - 127
     - 127
   * - Calibration cycles
     - 116
     - 116
     - 117
   * - Settling of the 1 V step (ns)
     - 23.2
     - 22.8
     - 31.6
   * - Settled output for +0.5 V (V)
     - 0.99896
     - 0.99906
     - 0.99930
   * - Supply power (mW)
     - 1.37
     - 1.32
     - 0.97

The 1 V step settles within 32 ns at every hot crossing, so the output
reaches 2.15 V with headroom to spare, and every stage row is met there.

At x_shifter, level_up gave 1.54 ns with full 3.6 V swing (shifter_delay),
against the 10 ns row, which covers R9.

The first crossing run stopped in two benches. The loop gain at
x_fast_hot_low and x_fast_hot_wcs came out with spikes from a badly
scaled AC matrix (section 1.11). dac_weights probed the gm of one input
device of the OTA by its instance name, which the extracted core renames,
so ngspice stopped. The probe only fed an information line and is gone.

6.2 Power-up
------------

make powerup runs the whole circuit from zero in two cases (powerup, five
drawn blocks, the logic with the modes after start-up and its mode inputs
tied low). In the first, AVDD ramps from 0.2 us to 10.2 us with rst_n low,
and rst_n is released at 10.5 us, once AVDD has passed 3.0 V at every
corner. In the second, AVDD is up at 0.4 us and rst_n released at 0.5 us,
and AVDD then dips to 1.2 V from 6.5 us to 7.5 us, in the third bit of the
search, below the level at which bias_ok rises. Both cases end with done
high and the offset within 200 uV, and in the second bias_ok falls once and
the search starts again. The run was made at typ by make powerup and at
slow_cold and fast_hot by the same bench (signoff sim of the records
configuration), and its results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Code
     - Offset (uV)
     - Cycles after reset
     - Searches
     - done (us)
   * - AVDD ramp
     - typ
     - 127
     - 21.0
     - 118
     - 1
     - 22.25
   * - AVDD ramp
     - slow_cold
     - 127
     - 20.3
     - 118
     - 1
     - 22.25
   * - AVDD ramp
     - fast_hot
     - 127
     - 22.2
     - 117
     - 1
     - 22.15
   * - AVDD dip
     - typ
     - 127
     - 20.9
     - 189
     - 2
     - 19.35
   * - AVDD dip
     - slow_cold
     - 127
     - 20.2
     - 190
     - 2
     - 19.45
   * - AVDD dip
     - fast_hot
     - 127
     - 22.0
     - 187
     - 2
     - 19.15

The record made before, with the logic before the modes after start-up and
the core alone drawn, gave the same codes and searches, offsets within
0.5 uV of these, and done 0.1 us earlier, so this record takes one cycle
more in every case. The stage bench shows the same extra cycle at typ with
the drawn DAC and bias generator (118 against 117 with the schematic DAC,
section 10.2).
make powerup took 11.1 minutes for its two cases side by side.

The first run of the dip at slow_cold (schematic core) stopped the solver
with "timestep too small" at 6.76 us, while AVDD was at 1.2 V and the
level shifters and the latch lost their supply. The stimulus now carries the 2 ns breakpoint
grid of section 3.3 from 6.5 us to 7.0 us as well, and the case runs
through at every corner tried.


7. Logic flow, model and datasheet
==================================

7.1 Flow work folder wiped before the environment was checked
-------------------------------------------------------------

The first flow script emptied build/flow before it looked for FLOW_HOME, so
a run without the flow left the folder empty and nothing to read. The script
now checks the environment first and deletes afterwards.

7.2 Return values that do not report failures
---------------------------------------------

OpenSTA's check_setup returns 1 when it finds nothing and 0 when it has
warnings, so the script judges its redirected report, which is empty when
the setup is clean. A probe run with one detailed-routing iteration ended
with 3 violations while make still exited 0, so the script reads the metric
detailedroute__route__drc_errors, counts the entries of 5_route_drc.rpt as
well, and fails if the two disagree.

7.3 Core snapped inward
-----------------------

The core's lower-left corner snaps inward to the rows at (20.16, 22.68) um,
so a core drawn exactly 100 um wide would fall under the size that the power
ring needs. It is drawn 110 um wide in a 150 um die. The routed design has
184 cells, 26 of them flip-flops, at 23% utilisation, and synthesis merged
the round and cal registers into one that drives both ports.

7.4 Calibration decision noise over its budget
----------------------------------------------

The offset budget gave the OTA noise over the 800 ns integration 15 uV at
3 sigma. The noise bench estimates 16.3 uV rms at the OTA input at typ, and
12.5 to 24.4 uV rms over the five corners, the most at slow_hot (noise,
extracted core, signoff sim, a .noise estimate). The top-plate switches of
the sampling network hold the OTA inputs through about 6 kohm each, and
their thermal noise reaches the gates within the integration window, so
the estimate is about three times the budget at 1 sigma. The model takes
the estimate of its corner as a Gaussian sample added to the residual of
each integration. At typ the worst calibrated offset over the 1000 draws
rose from 55.5 uV without it to 80.4 uV with it (model, typ, signoff sim),
so the row still holds with margin and no circuit change was made.

7.5 Untrimmed sigma of the draws above the transistor figure
------------------------------------------------------------

The model's draws give an untrimmed sigma of 1.09 mV at typ against
0.834 mV from the 20 transistor samples (untrimmed, typ, extracted core, CI
run). 60 mismatch samples of the open-loop gain bench gave an OTA offset
sigma of 0.873 mV, and the draws 0.893 mV, so the kit and the draws agree
at the OTA. Referred to the stage input by 1/(2 beta), 1.22 at typ, the kit
predicts about 1.06 mV, and the 20-sample figure then lies in about the
lowest 9% of 20-sample estimates (chi-square estimate, not a measurement).
The cascodes, the tail, the replica mirror, the latch regeneration devices,
the switches and the CMFB capacitors are not drawn by the model.

7.6 Replica error applied to the DAC at code 0
----------------------------------------------

The first model applied the replica's scale error to the DAC sum from code
0, while the fitted residual at code 0 holds half the DAC span, so the
scale error acted as if all units sat on one side. The model now takes the
DAC term from the centre of its span, which is where every unit is steered
from. At typ the untrimmed sigma of the draws fell from 1.154 to 1.088 mV.

7.7 Common mode not settled in the held-code bench
--------------------------------------------------

With its conversions at 1.2 us the held-code bench gave a settled output
55 uV above that of a run started at 3.2 us, because the output common
mode was still at 1.43 V against 1.66 V. The conversions start at 2.0 us
now, and the bench gives 0.999336 V at typ against 0.99934 V of the stage
bench (held and stage, typ, extracted core). A 10 ns step limit stopped the
start-up with "timestep too small" at 0.675 us, so the bench keeps 2 ns.

7.8 Parameter added to the harness during the corner runs
---------------------------------------------------------

The decision-noise parameter was made mandatory in the model harness while
the model bench was being run at the corners, and every search stopped
with "no value for decision_noise" until the bench wrote it. The bench now
runs the noise bench and writes the parameter, and the harness still
refuses a parameter file without it.

7.9 Calibration load without device capacitance
-----------------------------------------------

c_cal is taken from the capacitors of the netlist (337 fF at typ) and
leaves out the drain and gate capacitance on the outputs, so the model's
integration time constant is somewhat short. It only sets the integration
gain, which divides the latch offset and the residual between decisions.

7.10 Port budgets of the logic in the flow
------------------------------------------

The specification gives no timing for the logic's ports, so the flow's
constraints give its inputs and outputs 20 ns of the 100 ns period as
their largest delay and 0 ns as the least, with an sg13g2_buf_4 driving
each input and 10 fF on each output.

7.11 Clock tree of the larger logic
-----------------------------------

The first flow run of the logic with the modes failed in the slack
script. With 100 um between clock buffers the tree put
no level between its root and 16 leaf buffers, so the root buffer drove 16
loads against Liberty's fanout limit of 8, and the cells filled 75% of the
110 um core, so the placer raised its density target from 0.5 to 0.84. The
core is now 150 um in a 190 um die and the buffer distance is 50 um. The
routed design has 782 cells, 62 of them flip-flops, at 48.6% utilisation,
with 0 violations, 74.6 ns of setup slack (slow) and 0.115 ns of hold slack
(fast) (flow, CI run of 2193cc3).

7.12 Reset phase of the model draws
-----------------------------------

With background searches in each draw, the length of one draw moved the
reset of the next against the phases, and 2 of 100 start-up codes changed
against the harness without them (model, typ). Each draw's reset is now
placed at the same point of the phases as the first draw's, and the
start-up codes of 100 draws at the typ fit are the same as before, byte for
byte. The harness was also made about 40% faster without a change to its
equations: the curve look-ups bisect, the last settled output is kept until
an input or parameter changes, and the 0.5 ns output grid is off where no
output is read.

8. Modes after start-up
=======================

8.1 Background bench
--------------------

The warm start of the background bench ends at 4.05 to 4.45 us over the five
corners, because the bias_ok synchroniser lands on different clock edges.
idle is therefore raised at 5.2 us, after the latest warm start, so that
the first slot starts at the same edge (5.25 us) at every corner and the
search ends at 13.25 us everywhere. cal then falls in the middle of an
amplify phase, and busy falls in the middle of the phase that ends at
13.7 us, which is the shorter of the two recoveries that the four-cycle
tail allows. idle falls at 13.4 us, between the end of the search and the
first edge at which the next slot could start (13.85 us). The measure fails
if a slot starts again, if busy rises before the read conversions, or if
the kept code is not the result of the search.

At every corner the search ran 128, 64, 96, 112, 120, 124, 126, 127, and
127 was kept at once as one code from the loaded 126. The bit-6 slot
railed the outputs (2.17 V difference at typ). At the read conversion the
output common mode was within 1.9 mV of its value at 15 us (slow_cold), and
the offset is within 0.1 uV of the stage bench's at every corner, so the
four-cycle busy tail is long enough and was not lengthened. The figures are
given in the following table (background, extracted core, signoff sim).

==========  ===========  ==========  =========  ==============
Corner      Offset (uV)  Output (V)  Code kept  Run time (min)
==========  ===========  ==========  =========  ==============
typ         21.18        0.99934     127        4.0
slow_cold   20.33        0.99938     127        3.7
slow_hot    20.42        0.99928     127        3.3
fast_cold   22.11        0.99929     127        4.0
fast_hot    22.55        0.99904     127        3.9
==========  ===========  ==========  =========  ==============

The stage bench at typ gave the same figures with the logic of the modes
as before it (21.22 uV, code 127, 117 cycles, 0.99934 V; stage, typ,
extracted core, signoff sim), with the mode inputs tied low.

8.2 Background searches in the model
------------------------------------

The model bench runs the start-up search and then background searches
with idle held high in each of its 1000 draws. The offset of each kept code
is taken from the model's equations at zero input with rounding off,
because no conversion runs between two searches under continuous idle. The
same reading of the start-up code agrees with the conversions that the
harness reads to within 0.001 uV at every corner.

In trials of 64 searches a draw (model, typ and fast_hot fits, 1000 draws),
the worst kept offset came in the 3rd search at typ and in the 21st at
fast_hot, and results more than one code away came about once in 1,000 to
5,000 searches. With 32 searches a draw the worst kept offset was 103.8 to
137.8 uV over the five corners, and the search step of the bench took
about 50 s on four threads against 6 s without it. CI runs the model bench
ten times (five corners and the planted DAC fault), so 32 searches would
have added about 29 CPU minutes. The bench runs 8 searches a draw, whose
search step takes 18 to 19 s: at slow_hot the worst is the same 137.8 uV
as with 32, with 62 far results refused and 6 confirmed, and at fast_hot it
is 121.4 uV, the start-up worst, against 131.7 with 32 (model, signoff
sim).

A copy of the logic that took every background result, with no
confirmation, gave 144.3 uV at slow_hot with 16 searches against 137.8 uV
with the rule, so the model row alone does not show the rule. The logic
bench checks it exactly: a single result two or more codes away never
changes the kept code, and two equal results in a row do.

8.3 Temperature ramp
--------------------

make tracking fits the model at typ process at 27 C and at 125 C, runs the
start-up search of 1000 draws at the 27 C fit, and then moves every
parameter, curve point and mismatch term of each draw linearly to its
125 C value over 98 steps of one background search each, once with the
code held and once with continuous idle. The same seed draws the same dies
at both temperatures, and the script refuses two draw lists whose indices
or latch terms differ. The fits gave a0 of 5320 and 4733, trim steps of
70.25 and 70.53 uV and decision noise of 16.3 and 21.3 uV rms at 27 and
125 C. The results are given in the following table (model, typ, 1000
draws, make tracking).

===================  ===========  ==========  ========  ============  ================
Mode                 Worst (uV)   Worst draw  At 125 C  Code changes  Far refused/taken
===================  ===========  ==========  ========  ============  ================
start-up at 27 C     80.4         --          --        --            --
code held            247.5        919         247.5     0             --
background on        134.4        978         98.0      29,214        93 / 9
===================  ===========  ==========  ========  ============  ================

The ramp took 56 s with the code held and 268 s with the background on
(98,000 searches), on three harness jobs, and the fits about a minute. The
record was made on the logic before the restructuring of its sequence in
2193cc3, whose outputs are the same, and was not run again.

With the code held, the worst draw passes 200 uV at 125 C. Over the 1000
draws the change from 27 C to 125 C with the code held has a sigma of
56.6 uV and spans -216.5 to +205.6 uV (read from the per-draw file of the
record, off_steps.txt). The ten transistor samples of the drift row, -99 to
+105 uV, lie within about 1.8 sigma of that spread, so the model and the
transistors agree, and the stretch row, which judges ten samples, does not
show the tail that the model does. With the background on, every draw stays
within 200 uV over the ramp. The ramp moves 1 C a search, far faster than a
die warms, so it is harder on the background than use.

9. Drawn sampling network and CMFB
==================================

The sampling network and the CMFB are drawn by Magic scripts from the kit's
generators, as the core is. Each of Cs and Cf is two units of 18.2 um
(999.5 fF against 1000.3 fF for one of 25.77 um), placed AB over BA in the
middle of a four by four array on each side with a ring of twelve dummies.
The two sides are mirror images about the centre line, with the top plates
on the summing nodes, and xtop, xshort and the reset switch sit on the
centre line. Each CMFB capacitor is two units of 5.72 um (99.99 fF against
99.96 fF), in a two by four array (Ccp Crp Crn Ccn over Ccn Crn Crp Ccp)
with a ring of sixteen dummies, so that every capacitor's centroid is the
array centre. The network measures 199.2 by 133.1 um and the CMFB 51.5 by
49.6 um.

The trim DAC stayed schematic at this step, because Magic extracts it as
about 1,500 fingers, which would have more than doubled every
whole-circuit run before the fingers were merged. It is drawn in
section 10.

9.1 Summing-node capacitance
----------------------------

Magic's extraction of the network (signoff extract, capacitance only) puts
23.95 fF of wiring on each summing node, with the same couplings on both
sides to the printed precision of the netlist. The wiring capacitance of
sumn is given in the following table, and sump's is its mirror image.

=========  ============
Net        sumn (fF)
=========  ============
avss       14.08
cfn        4.59
csn        4.58
sump       0.27
top        0.26
vcmi       0.17
total      23.95
=========  ============

The block benches had stood for this wiring with 20 fF on each summing node
(sc_switch, cmfb_loop). Those loads now hold only the 4 fF of the wire from
the network to the core, as the analog top level does, and the phase lines
in sc_switch keep the top level's 8 to 10 fF. The loads of the top level
all stand for wires between blocks and are unchanged.

9.2 Gain row of the network
---------------------------

The network's own configuration holds the settled gain of one sample and
one amplify phase with the OTA, for +0.25 and -0.25 V differential in, so
that the offset drops out (sc_gain). With the OTA at the 60 dB of its row
and 0.5 pF on the summing node, the flip-around gain is 1.995. The limit
takes 0.1% more for the error that the settling row may leave at the end
of the amplify phase and 0.03% for the feedback through the input pair's
gate-drain capacitance, which gives 1.992. Loop gain never raises the gain,
so a gain above 2 is a capacitor ratio error, and the upper bound allows
the same 0.4%. On the schematic the gain was 1.9983 to 1.9987 over the five
corners, 0.02 to 0.03% below the formula with the OTA gain of ota_ac, and
the gate-drain feedback of the pair accounts for that at typ (sc_gain,
schematic network and core, signoff sim). With the network drawn and
extracted it was 1.9982 to 1.9987 (sc_gain, five corners, CI run of
e203277).

9.3 Gate bar notches in the network
-----------------------------------

The first network failed DRC with 68 M2.b errors. From four fingers up the
generator draws the Metal2 gate bar 0.2 um tall with a bump at each via,
and the 0.3 um gate stubs left 0.15 um notches beside the bumps. The bar
is now filled out to a plain rectangle under every gate stub.

9.4 Top-plate straps in the CMFB
--------------------------------

The first CMFB failed DRC on TM1.b in four places, where the refresh
capacitors' top-plate straps stopped 0.83 um from the facing row's
TopMetal1 plate against 1.64 um. Both rows' straps now end side by side
near the middle of the channel between the rows.

9.5 CMFB buses across the whole cell
------------------------------------

The first CMFB ran its metal buses across the full width of the cell and
gave 33.0 fF on vbp_load and 27.6 fF on outp, 10.7 fF of it to botp. The
buses were cut back to what each net needs, and of six bus orders the one
with the best balance of vbp_load to outp and outn (0.04 fF apart) was
kept. The extracted CMFB now has 19.2 fF on vbp_load and 16.3 and 16.2 fF
on outp and outn (signoff extract).

9.6 Planted fault of the network
--------------------------------

Every shape of the network script is drawn through its side mirror, so a
Cf unit cannot reach the other side's summing node without a wire drawn
across the centre line for it. The planted fault is a sign slip in the end
of the summing-node channel (-3.5 um for 3.5 um), which carries each side's
TopMetal1 channel over the centre line and shorts sump to sumn. DRC stays
clean, and the LVS match fails with "the ports sump and sumn are shorted"
(signoff extract on a patched copy).

9.7 Stage figures with the three drawn blocks
---------------------------------------------

The stage figures with the three drawn blocks are compared in the following
table with those of the last run with the core alone drawn, extracted finger
by finger (stage, untrimmed and drift, CI runs of e203277 and d3fd508).

=====================================  ====================  ====================
Figure                                 Core alone            Three drawn blocks
=====================================  ====================  ====================
Offset after calibration, 5 corners    20.3 to 22.5 uV       19.5 to 21.1 uV
Offset after calibration, 10 samples   -45.0 to +34.6 uV     -41.7 to +53.4 uV
Untrimmed sigma, 20 samples            0.834 mV              1.004 mV
Settled output, 5 corners              0.99904 to 0.99939 V  0.99903 to 0.99937 V
Settling to 0.1%, 5 corners            22.2 to 33.0 ns       23.2 to 34.5 ns
Supply power, typ                      1.006 mW              1.010 mW
Drift to 125 C, 10 samples             -99 to +105 uV        -156 to +179 uV
=====================================  ====================  ====================

The mismatch figures moved with the merged fingers, not with the drawn
network and CMFB. The untrimmed bench was run again on the same 20 seeds
with the core merged and the network and CMFB from their schematics
(untrimmed, typ, signoff sim). Its offsets were within 0.03 mV of the CI
run's with all three blocks drawn in every sample, and 19 of them gave a
sigma of 0.910 mV against 0.911 mV. Over the same 19 seeds the core drawn
finger by finger gave 0.856 mV, with other offsets in every sample, because
a merged device draws one set of mismatch values where its fingers drew
one each (section 3.10). Sample 16 of that run stopped the solver at 0.2 us
(timestep too small on phi2); that configuration is not the one CI runs,
where the sample ran through. The drift samples moved for the same reason,
and are still within the stretch row's 200 uV.

Without mismatch the offset moved by up to 1.4 uV, 2% of a trim step. The
drawn network's summing nodes match to the printed precision, and the
drawn CMFB loads outp with 0.11 fF more than outn, but the run was not
repeated with each block drawn alone, so the share of each is not known.
The settling time grew by up to 1.5 ns with the extracted wiring on the
outputs, 21.0 fF in the network and 16.3 fF in the CMFB, which come on top
of the 12 fF estimate between blocks that stays. The supply power grew by 0.5%,
which is the switching of the extracted wiring on the phase lines of the
network.

9.8 Solver stop in the background bench at fast_hot
---------------------------------------------------

With the three drawn blocks the background bench stopped at fast_hot with
"timestep too small" at 11.35 us, in the background search, with the stage
bench's 20 ns step limit (CI run of e203277). The stop was repeated alone.
A 10 ns limit ran through with 22.07 uV and 0.99903 V, and Gear
integration with the 20 ns limit gave 25.10 uV and 0.99903 V (background,
fast_hot, signoff sim). The bench now has the 10 ns limit, so that it keeps
the integration method of the stage bench.

10. Drawn trim DAC and bias generator
=====================================

The trim DAC and the bias generator are drawn by Magic scripts from the
kit's generators, as the other blocks are, and each is signed off in its
own configuration. The stage simulates both from Magic's extraction with
the parallel fingers of each device merged.

A DAC unit is one generator device of four 0.4/10 um fingers whose five
source and drain strips are wired, left to right, to avdd, the bit's three
series nodes and its output, so the fingers are in series. The units sit
in 37 rows of eight slots with a dummy unit at each row end. Row 0 holds
bit 3. Rows 1 and -1 hold bit 2 in their four corners, bit 1 and the two
halves of the rounding cell in point-symmetric slots, bit 0 in one slot and
dummies in the rest. Rows 2 to 16 and their mirrors hold bits 7 to 4 as
whole rows, placed from the table of units per bit by a weighted round
robin (bit 7 at every even row, bit 6 at rows 3, 7, 11 and 15, bit 5 at 5
and 13, bit 4 at 9). The reference diode xref is one device of 37 fingers
in each of rows 17 and -17, so that it sees the same gradient as the units,
and rows 18 and -18 are dummies. The centroid of every bit, of the rounding
cell and of xref is the array centre to the printed precision of the
script's log, except bit 0, whose single unit sits 21.2 um left of it and
7.8 um above it.

Each row carries its gate line vbp in Metal2 over the gate contacts and
Metal2 tracks below it for avdd and the nets of its bits. Metal3 trunks at
both array edges join the rows of each bit, so the series nodes are
strapped per bit (section 10.1). n-well tie bands run in the gaps above
rows 1, 7 and 13 and their mirrors. The steering switches sit below the
array's bottom corners, the xn switches on the left and the xp switches on
the right as exact mirror images, each fed from its output trunk. The PMOS
mirror pair is drawn ABBA between dummies under the array centre, inside
the same n-well ring. The replica pair is drawn ABBA between dummies in
its own substrate ring below, with its tail under it, and the 33 divider
segments stand side by side between two dummy segments with the
vhi-to-vlo segment in the middle. The DAC measures 472.0 by 259.7 um. About
30% of that box, beside the substrate area under the array, is empty, and
moving the divider beside the replica would save 8 to 20% of the area.
That was not done.

The bias generator has one NMOS row on the substrate tie rail and one PMOS
row under the n-well tie rail, each with its own channel of Metal3 tracks.
The 1:4 beta-multiplier pair is drawn B B A B B between dummies, with four
2.5/2 um units of xcore2 around the one of xcore1, and its PMOS mirror pair
is one two-finger unit between dummies. Every rppd resistor is drawn as
1 um wide strips at the kit's 1.48 um pitch with a dummy strip at each end
of each array, as given in the following table. The start-up, flag and
power-down devices are placed loosely. The block measures 113.96 by
75.86 um.

==========  ===============  =============  ===============
Resistor    Schematic        Strips drawn   Drawn length
==========  ===============  =============  ===============
xrcore      1/98 um          4 x 24.5 um    98 um
xrtd        1/97 um          4 x 24.25 um   97 um
xrnc        1/210 um         8 x 26.25 um   210 um
xrpc        1/230 um         10 x 23 um     230 um
==========  ===============  =============  ===============

Every strip adds two end resistances of about 35 ohm, so the extracted
resistors lie 0.8 to 1.1% above the schematic's. The input pair's gm fell
from 0.805 to 0.798 mS with it (bias_gm, typ, schematic against
extracted).

10.1 Series nodes of the unit stacks
------------------------------------

The schematic shares the series nodes of a bit's stacks among all its
units. Drawn per unit, each stack would have nodes of its own, the merged
extraction would keep four devices for every unit (about 1,030 MOS), and
every whole-circuit run would about double. The drawing therefore straps
the three series nodes of each bit across all its units, as the schematic
shares them, and the schematic is unchanged. A node that joins nothing
else, as the inner nodes of bit 0 and of each rounding half, needs no wire
beyond its diffusion. The strapping adds one Metal2 track a node in each
row of the bit and one Metal3 trunk a node at the array edge.

10.2 Merged extraction and its run time
---------------------------------------

Magic extracts the drawn DAC as 1,516 MOS fingers and 35 rppd strips.
make merged merges them into 64 MOS devices, the schematic's count, and
drops 382 shorted dummies (380 MOS and 2 resistors). The bias generator
gives 75 fingers, merged into its 55 devices with 8 dummies dropped.

The stage bench was run at typ and slow_hot with the DAC merged and with
the DAC from its schematic, four runs side by side on one thread each,
with the drawn bias generator in all four (stage, signoff sim). The run
times and figures are given in the following table.

=========  ============  ======  ===========  ======  ======  ========
Corner     DAC           Time    Offset       Code    Cycles  Settling
=========  ============  ======  ===========  ======  ======  ========
typ        schematic     286 s   19.86 uV     127     117     28.53 ns
typ        merged        307 s   20.01 uV     127     118     28.25 ns
slow_hot   schematic     243 s   20.22 uV     127     118     33.59 ns
slow_hot   merged        261 s   21.00 uV     127     118     33.62 ns
=========  ============  ======  ===========  ======  ======  ========

Both pairs took the same number of time points within 0.5%, so the merged
DAC costs about 7% more time a point. The extraction holds 803 parasitic
capacitors on 134 nets, but they are not the cost: with the 620 couplings
under 1 fF (101 fF of 15.1 pF) taken out, a typ run took 269 s against
267 s for the full extraction, run side by side (stage, typ, signoff
sim), and both gave code 127 with offsets 0.05 uV apart. The cause was
not found further, and the full extraction is kept. That closes the
question of the run time of a drawn DAC (review finding M1): merged, it
costs about 7% of a whole-circuit run, where per finger it would have
more than doubled it.

10.3 Extracted DAC
------------------

The extraction puts 5.45 fF of wiring on each of xp and xn, equal to below
0.001 fF, with 1.59 fF of it to avdd and 1.53 fF to ur on each side, where
the rounding cell's output jog runs along the xp and xn lines. vbp carries
5.83 pF of wiring, 3.79 pF of it to avdd and 0.94 pF to u7. Its share in
the poly of the 1,516 ten-micron gates and in the Metal2 gate lines was not
broken down. The reference diode carries the replica's gm times 50 mV,
about 8 uA, and at a gm/Id near 5 it settles vbp with a time constant of
some 0.2 us (an estimate, not simulated alone), well inside the 32-cycle
bias wait.

10.4 Row of the bias generator
------------------------------

The locked start-up row stays in the stage configuration, so the bias
generator's own configuration holds a bench that the stage does not run
(bias_gm). It holds the OTA core's schematic at the drawn generator's
outputs with both outputs fixed at 1.65 V, splits the inputs around vcmi by
+/-5 mV, and reads the pair's gm from the differential output current.
The beta multiplier holds gm near a fixed multiple of 1/R, so gm moved only
with the rppd corner, from 0.81 mS at typ to 0.71 mS at the slow corners
and 0.91 mS at the fast ones, while the tail current ran from 118 to
250 uA (bias_gm, five corners, schematic). The row takes 20% of the typ
value each side, 0.65 to 0.97 mS. A drawn slip in the 1:4 ratio or in the
strips of a resistor moves gm by more than that, and below 0.65 mS the
amplify phase misses its 40 MHz loop bandwidth with 1.06 pF and a feedback
factor of 0.41. With the drawn generator the row gave 0.707 to 0.904 mS
(signoff run of the bias generator's configuration).

10.5 Layout failures of the DAC
-------------------------------

1. A row index written as -$level gave the array key -0 for row 0, and
   "lindex $list $index + 1" is no Tcl index. Both indices are now built
   with expr.
2. LVS reported four rppd in the layout against three in the schematic.
   The Metal2 jumper of bot16 was drawn from here - 0.25 to next + 0.25
   with here above next, so it stopped short of both vias. It now spans
   the minimum to the maximum.
3. DRC gave 70 M2.d errors, because the rppd generator's default vias 1
   draws a 0.133 um2 Metal2 pad at each end. The divider is now drawn with
   vias 0.
4. DRC gave 9 M1.d errors on nets that sit on one strip only (ura to urc,
   ure to urg, u0a to u0c), whose bare contact pads had 0.068 um2. They now
   get a 0.5 um Metal1 stub.
5. DRC gave 300 LU.a errors, P+ more than 20 um from an n-well tie, with
   ties only on the ring of a 470 um wide array. Tie bands now run across
   the array above rows 1, 7 and 13 and their mirrors.
6. Four dummy units of row -18 were lost with DRC and LVS still clean,
   because the xref-row dummies and the array dummies took their names from
   two counters and overwrote each other. The finger count (1,500 against
   1,516) showed it, and one counter now names every dummy.

Magic wrote the rppd bodies without EXTBlock (111/0), so LVS saw no
resistor at all. layout/extblock.py now copies the PolyRes marker to
EXTBlock in every GDS that make gds writes.

10.6 Layout failures of the bias generator
------------------------------------------

1. DRC gave 3 NW.e1 errors, where the n-well enclosed the well ties by
   0.6 um against 0.62 um. The margin is now 0.9 um.
2. DRC gave 3 M1.d errors on the strips of the 0.3 um pull-up, whose bare
   inner strips had 0.26 by 0.16 um of Metal1. Every strip of a unit
   narrower than 0.5 um is now lengthened to 0.45 um.
3. DRC gave 4 M3.d errors on tracks of nets with one via, 0.3 um long.
   Every track is now at least 0.6 um long.

The first floorplan put the xrpc array at the top and the main resistor
array and the delay capacitor at the bottom, in 11,582 um2. All three now
stand over the n-well tie rail, in 8,645 um2.

10.7 Planted faults of the drawn blocks
---------------------------------------

The two circuit faults are slips carried into the drawing. pcas_ref_source
wires xpc_r's source to avdd in the schematic, and in the layout script
the Metal2 strap from its source strip to the head of xrpc becomes a Metal1
run to the well ties. dac_bit6_size gives bit 6 the 128 units of bit 7 in
the schematic and in the script's table of units per bit, which then draws
eight more rows. Each patch builds the merged extraction again (build key
of the stage configuration), and both patched copies pass LVS (signoff
extract on a patched copy).

The planted layout fault of the DAC, trim_dac_round_swapped, gives each
rounding switch the other's gate in the script, the slip of drawing the xn
column as a mirror of the xp one without swapping its gate. DRC stays
clean and LVS fails with the two switches wired differently (signoff
extract on a patched copy). It is a fault of the DAC's configuration,
which rebuilds only the DAC's GDS for it.

10.8 KLU solver in the whole-circuit benches
--------------------------------------------

The clean-clone CI run with three drawn blocks took 182 of the 190 CPU
minutes that a two-core machine allows, and the drawn DAC adds about 7% to
every whole-circuit run (section 10.2), so the whole-circuit benches had to
give time back. ngspice's KLU solver in place of Sparse 1.3 took 231 s
against 279 s for a stage run at typ, run side by side, with the same code,
cycles, settling and settled output and offsets 0.002 uV apart (stage, typ,
five drawn blocks, signoff sim). The stage, background, untrimmed and held
benches, and the drift decks built from them, now run with KLU. It was
tried further on the stage at slow_cold with its ten mismatch samples, the
background bench at fast_hot, where the solver had stopped before (section
9.8), and two untrimmed samples (seeds 16 and 17), and every run went
through with the codes and figures of the rows met. The noise bench keeps
Sparse, because KLU breaks .noise, and the power-up record keeps Gear.

make typ took 212 s alone on the design machine with five drawn blocks and
KLU, against 210 s with three drawn blocks and Sparse, so the solver about
pays for the two drawn blocks there, and the stage bench's 3-minute target
stays open (signoff/pending). This is the fourth recorded attempt at that
target, after sections 3.1, 3.8 and 3.10.

10.9 Floating resistor bodies in the merged extractions
-------------------------------------------------------

The first clean-clone CI run with five drawn blocks (commit 5eb448b)
passed every configuration but took 46.5 minutes and 264 CPU minutes. The
bias_startup runs at slow_cold and fast_cold took 5.1 and 5.9 minutes, the
model's noise run at the same corners 456 and 419 s against 98 s at typ,
and the stage config's faults 11 minutes against 3. Magic extracts the
body of every poly resistor as a net of its own, which no terminal
reaches, and the extraction ties each such net to ground through 1e15 ohm.
The bias generator had 30 of them and the DAC 35, with 137 and 174
capacitors on them. These nearly floating nodes made the operating points
at the cold corners go through gmin stepping and the transients stiff.

make merged now drops every net that only such a tie and capacitors hold,
with its capacitors, because the kit's rppd model carries the capacitance
of its body itself. That takes 124.1 fF out of 466.5 fF in the bias
generator and 158.2 fF out of 15.08 pF in the DAC. bias_startup at
slow_cold took 75 s against 61 s with the schematic bias generator and
more than 6.5 minutes with the floating nets, where it was stopped, with
the same start-up time (27.1 ns) and bias_ok supply (2.356 V) as the CI
run. A model run at slow_cold took 97 s (232 CPU s) with a noise run of
about a minute, and a stage run at typ took 260 s against 286 s side by
side, with the same code and offsets 0.001 uV apart (signoff sim).

10.10 Drift stretch row with the five drawn blocks
--------------------------------------------------

The drift stretch row, met before at -156 to +179 uV, was missed in the
first CI run with five drawn blocks: the ten samples drifted by -278 to
+354 uV from a 27 C calibration to 125 C with the code held, five of them
past 200 uV (drift, typ, CI run of 5eb448b). The row is a stretch row and
gates nothing, and it stands on signoff/pending.

The two drawn blocks changed the devices and their order in the netlist,
and the same seeds now give other dies, as far as their offsets show. The
stage's offsets after calibration moved over the same seeds from
-41.7 to +53.4 uV to -40.6 to +59.7 uV and the untrimmed sigma from 1.00
to 1.25 mV, both within the spread that 10 and 20 samples leave. The drift
is not tied to the trimmed amount: code 123 drifted by -278 uV and code
149 by +7 uV. The drift of the ten new dies has a sigma near 200 uV against
about 110 uV on the ten before. Whether the drawn blocks add to the drift
or the two sets of ten samples differ by chance was not settled, because a
rerun of the old dies with the new netlists needs the old draw order. The
model's held-code drift over 1000 draws (make tracking, core alone drawn)
has a sigma of 56.6 uV, below both transistor sets, so the model misses a
share of the drift's sources.

The design's answer to drift is the background search, which held the
worst offset over a 27 to 125 C ramp to 134.4 uV in the model with idle
high (make tracking). No attempt at the held-code stretch row was made in
this round.

10.11 Solver stop in the background bench at fast_hot
-----------------------------------------------------

The second clean-clone CI run (commit c7c48b9) stopped the background bench
at fast_hot with "timestep too small" at 9.35 us on phi2, with the 10 ns
step limit of section 9.8, so the two background rows failed and CI failed.
The first run, with the floating resistor bodies still in the netlists,
had run through. The stop was run again at fast_hot with four settings,
which all ran through, as given in the following table (background,
fast_hot, five drawn blocks, signoff sim, four runs side by side).

==================================  ==========  =========  ======
Setting                             Offset      Settled    Time
==================================  ==========  =========  ======
KLU, trapezoidal, 5 ns limit        22.25 uV    0.99905 V  265 s
KLU, trapezoidal, 20 ns limit       22.70 uV    0.99905 V  258 s
KLU, Gear, 10 ns limit              22.20 uV    0.99905 V  315 s
Sparse, trapezoidal, 10 ns limit    22.18 uV    0.99905 V  334 s
==================================  ==========  =========  ======

The bench now has a 5 ns limit, the fastest of the settings that keep the
stage bench's integration and solver, and the other four corners ran
through with it at 20.24 to 21.70 uV and 0.99927 to 0.99938 V, code 127
kept at every corner (signoff sim).

10.12 Stage figures with the five drawn blocks
----------------------------------------------

The stage figures with the five drawn blocks are compared in the following
table with those of the last run with three (stage, untrimmed, drift,
dac_weights and model, CI runs of 8167afc and 50cf123).

=====================================  ====================  ====================
Figure                                 Three drawn blocks    Five drawn blocks
=====================================  ====================  ====================
Offset after calibration, 5 corners    19.5 to 21.1 uV       19.6 to 21.3 uV
Offset after calibration, 10 samples   -41.7 to +53.4 uV     -40.6 to +59.7 uV
Untrimmed sigma, 20 samples            1.004 mV              1.253 mV
Trim step, 5 corners                   69.9 to 70.8 uV       69.9 to 70.8 uV
Worst carry DNL, 5 corners             -0.004 LSB            -0.004 LSB
Settled output, 5 corners              0.99903 to 0.99937 V  0.99905 to 0.99937 V
Settling to 0.1%, 5 corners            23.2 to 34.5 ns       23.5 to 34.6 ns
Supply power, typ                      1.010 mW              0.998 mW
Bias start-up, 5 corners               6.5 to 15.0 ns        16.1 to 53.6 ns
Drift to 125 C, 10 samples             -156 to +179 uV       -278 to +354 uV
Model worst offset, 1000 draws         91.7 to 113.5 uV      89.2 to 137.5 uV
Model against transistors              0.19 to 0.30 mV       0.36 to 0.42 mV
=====================================  ====================  ====================

Without mismatch the offset stayed within 200 uV by a wide margin at every
corner, and the trim step and carry DNL of the drawn DAC equal those of its
schematic to the printed precision. The power fell by 1.2%, because the bias generator's extracted
resistors lie 0.8 to 1.1% above the schematic's and its currents fall with
them. The bias start-up grew with the extracted generator, from 8.7 to 27.1 ns at
slow_cold (bias_startup, schematic against extracted generator, signoff
sim), and stays far below its 2 us row. Its share of the 342 fF of wiring
and of the longer resistors was not split. The mismatch figures moved
with the dies that the same seeds now give (section 10.10). The model's
worst offset at fast_hot and its distance to the transistors grew, and the
cause was not looked for. Both stay inside their rows.

10.13 CI time with the five drawn blocks
----------------------------------------

Three clean-clone CI runs were made with the DAC and the bias generator
drawn, with the shared folder beside the clone, and are given in the
following table against the last run with three drawn blocks.

=======  ===================================================  ======  =======  ======
Commit   Change                                               Wall    CPU      Result
=======  ===================================================  ======  =======  ======
8167afc  three drawn blocks                                   26.9 m  182.2 m  pass
5eb448b  five drawn blocks, KLU in the whole-circuit benches  46.5 m  264.2 m  pass
c7c48b9  floating resistor bodies dropped (section 10.9)      37.1 m  227.8 m  fail
50cf123  5 ns step limit in the background bench              38.9 m  237.7 m  pass
=======  ===================================================  ======  =======  ======

The run of c7c48b9 failed on the background bench at fast_hot (section
10.11), and other runs on the machine overlapped its last ten minutes. In
the run of 50cf123 the rows of the stage configuration took 25.9 minutes
and its faults 6.0, and the sums of the run times over each bench's runs
were 70 minutes for the stage, 51 for the drift samples, 26 for the
untrimmed samples, 22 for the background bench, 10 of wall time for the
model on four threads a run, 6 for sc_switch and 5 for bias_startup. The
DAC's configuration took about 3 minutes and the bias generator's a few
seconds.

Both limits of a run, 30 minutes on 8 cores and 190 CPU minutes, are
missed, and the item stands on signoff/pending. The design machine itself
ran slower over the day: make typ took 212 s at the start of the work and
255 to 265 s at its end for a deck that side-by-side runs showed 9% faster,
and the stage runs took 4.7 minutes each in CI against 3.6 in the run of
8167afc. What each change bought was measured side by side on one machine
at one time: KLU 17% of a whole-circuit run (section 10.8), the dropped
resistor bodies 9% of a stage run and most of the cold corners' bias and
noise runs (section 10.9), while the drawn DAC cost about 7% (section
10.2). The next cuts are the length of the drift and untrimmed records
and the model's share of the planted DAC fault, which reruns the model
bench at every corner.

The commits 5eb448b, c7c48b9 and 50cf123 named in this section and in
section 10.12 were made
in a session whose work did not land. Their tree, with the documentation
written from the run of 50cf123, was committed again as db68f70, and the
runs are cited by the names under which they were made.

10.14 Newton tolerance of the whole-circuit benches
---------------------------------------------------

ngspice's count (rusage) of the stage run at typ with the five drawn blocks
was 62,217 Newton iterations over 16,772 time points, of which 2,332 were
rejected, in 229 s on one thread alone on the machine, 83% of it in the
device load. The time points were counted over the record: a clock period
in the search took 146, of which nine in ten came in five clusters at the
edges of the phases and of the clock, and the 2 ns start-up grid of 0.5 to
2.0 us took a third of all points, because after every breakpoint ngspice
takes a tenth of the spacing to the next one as its first step.

Three attempts were measured on the same deck (stage, typ, five drawn
blocks, one thread each):

1. reltol=3e-4 with trapezoidal integration, KLU and chgtol=1e-13, as
   before: 184 s against 229 s, 45,280 iterations over 11,803 accepted
   points with 963 rejected. Offset 20.21 against 20.01 uV, code 127,
   settled output 0.999326 against 0.999327 V. The search began one clock
   cycle earlier, because bias_ok crossed the logic threshold on another
   time point, which moved cal_cycles from 118 to 117 and the power from
   0.998 to 1.001 mW.
2. The start-up grid at 10 ns in place of 2 ns, with reltol=3e-4: 163 s.
   At typ and over the ten samples it stopped the solver with "timestep
   too small" in sample 8 at 0.70 us, the failure that the grid was made
   for (section 3.3), and in sample 1 at 8.15 us. The grid stays at 2 ns.
3. KLU in a run that had used the default solver was taken in section
   10.8 already.

reltol=3e-4 was then run on every whole-circuit deck at the corners that
the earlier attempts had found fragile (signoff sim with the new decks,
three or four runs side by side, so their times are not comparable with
the alone times above):

================================  ===========================  ============================
Run                               reltol=1e-4 (before)         reltol=3e-4
================================  ===========================  ============================
stage, typ and ten samples        codes 107 to 149, offsets    the same codes in every run,
                                  -40.62 to +59.73 uV          offsets -40.35 to +60.13 uV,
                                                               each within 1.7 uV
stage, slow_cold                  code 127, 19.6 to 21.3 uV    code 127, 19.84 uV, settling
                                  over the corners (CI)        34.64 ns, 0.99938 V
stage, the other three corners    code 127 (CI)                code 127, 21.05 (slow_hot),
                                                               21.19 (fast_cold) and
                                                               21.10 uV (fast_hot)
background, five corners          20.24 to 22.25 uV, code 127  20.44 to 22.06 uV, code 127
                                  kept (section 10.11)         kept, settled 0.99905 to
                                                               0.99938 V
untrimmed, typ, 20 samples        sigma 1.253 mV (CI)          sigma 1.2527 mV
model, typ (held run)             settled 0.99920 V            0.99919 V, the same model
                                                               figures
================================  ===========================  ============================

No run stopped, every trim code stayed, and no figure moved by more than
1.7 uV of offset or 10 uV of settled output. A decision that turns on a
residual of a few tens of microvolts at the stage input is integrated for
eight cycles before the latch, so the Newton tolerance of 0.5 mV at 1.65 V
on a single node leaves it unchanged where 1e-3 did not. The whole-circuit
decks (stage, background, untrimmed, held, and the drift decks built from
the stage and untrimmed benches) now use reltol=3e-4. The power-up bench of
make powerup keeps its own settings.

10.15 Model harness in Verilator
--------------------------------

The model bench runs the harness of the stage model and trim logic over
1000 draws with eight background searches each, and at typ this took
82 CPU seconds of the bench's 181, in four Icarus jobs of 20 s each. The
harness now builds with Verilator (make harness). Verilator's $sscanf
returns -1, where Icarus returns the count of conversions, when a line ends
before its format, so the harness's readers of parameters, draws and
inputs now split each line into words by hand and read each word alone.
The count of words is checked as before, and each number must be a whole
word of the form of a real, and a draw index a word of digits, as strict
as Icarus's reading of a number with nothing after it; a first cut that
took any word of number characters let "1-2" through in Verilator. It ran
in the CI runs of 32e6cff and d16ba0e, whose files hold no such word, and
was mended after them; the mended harness gave the same search, steps and
held output to the last digit in Verilator and in Icarus. Two slips of the
first cuts: a function that returned a queue of words crashed Icarus's
vvp, so the words are taken one at a time by position; and "\r" is no
escape of SystemVerilog, so Icarus read it as the letter r and split
"c_refresh" there, and the carriage return is now written as 8'd13.
Icarus read the new harness to the same output as the old one, and the
Verilator build gave the search over a quarter of the draws in 1.0 s
against 24 s in Icarus, with its draw table and its background steps the
same to the last digit, as was the held output (model, typ parameters,
both harnesses on the same files). The model bench at typ took 116 CPU
seconds against 181, with the same figures but the held run's settled
output, which moved by 10 uV with its Newton tolerance (section 10.14;
model, typ, signoff sim). The Verilator build takes about 47 CPU seconds
once in CI. The logic bench and the reset test stay in Icarus, which the
specification names for the reset test.

10.16 Block benches and the lanes of CI
---------------------------------------

The block benches with transient runs or many operating points were run
with the KLU solver, as the whole-circuit benches are. On sc_gain at typ,
KLU took the run from 97 to 78 s with the same gain, and trapezoidal
integration took another tenth off, and was not taken. The figures with
and without KLU (typ, signoff sim and the same decks without KLU, side by
side):

=============  ====================================  ====================================
Bench          KLU                                   default solver
=============  ====================================  ====================================
sc_gain        gain 1.99859, CM error 5.534 mV       gain 1.99859, CM error 5.554 mV
sc_switch      every figure the same, CM error       CM error 8.74544 mV
               8.74555 mV
bias_startup   25.714 ns, 2.17135 V                  25.781 ns, 2.17139 V
latch_check    0 wrong decisions, 2.55393 ns         the same
shifter_delay  1.63761 ns                            the same
dac_weights    70.25 uV, DNL -0.00208881 LSB         the same
=============  ====================================  ====================================

In the clean-clone CI run of 32e6cff the operating points of sc_gain and
sc_switch at slow_cold failed their gmin and source stepping with KLU and
fell back to a transient, which signoff noted as a node that may float or
be unsettled. Without KLU both converged by gmin stepping, with the same
gain to 1e-6 (sc_gain and sc_switch, slow_cold, the CI's decks without
KLU). Those two benches keep the default solver; bias_startup,
latch_check, shifter_delay and dac_weights, whose operating points
converged at every corner in that run, keep KLU.

The configurations of the drawn blocks took 14.5 s (ota_core), 9.2 s
(cmfb), 187 s (sc_network), 10.5 s (bias_gen) and 135 s (trim_dac) of wall
time, one after another with runs of other benches beside them, and 10.7
CPU minutes went to the network's sc_gain at five corners. In CI they ran
one after another after the stage configuration. .ci/run now runs the
stage configuration on all cores but one, and the block configurations one
after another on the last core beside it, and prints each configuration's
output whole when both lanes have ended.

The model bench ran its block runs in four jobs, which signoff counted as
one core. In the CI run of 32e6cff it ran them in two, and the planted DAC
fault's model runs at slow_cold and slow_hot took about 3 minutes each,
two at a time: the noise run, whose two operating points take gmin
stepping at -40 C, ended 173 s after the start at slow_cold, behind the
four short runs in the same job. The held run and the noise run now start
first in jobs of their own, and the four short runs share a third: the
bench took 76 s at slow_cold alone on the machine, with every figure the
same as in that CI run (model, slow_cold, signoff sim).

10.17 CI time after the cuts
----------------------------

Two clean-clone CI runs were made after the cuts of sections 10.14 to
10.16, with the shared folder beside the clone and nothing else running on
the machine, and are given in the following table against the last run
before them.

=======  ====================================================  ======  =======  ======
Commit   Change                                                Wall    CPU      Result
=======  ====================================================  ======  =======  ======
50cf123  five drawn blocks (section 10.13)                     38.9 m  237.7 m  pass
32e6cff  reltol=3e-4, Verilator harness, KLU in block          37.9 m  212.2 m  pass
         benches, block configurations on a lane of their own
d16ba0e  default solver again in sc_gain and sc_switch, held   27.8 m  156.4 m  pass
         and noise runs first in the model
=======  ====================================================  ======  =======  ======

The stage decks, the drift, untrimmed and background decks and their
figures were the same in both runs after the cuts, to the last digit that
signoff prints. The sums of the run times over each bench's runs (from the
times of each run's files) were:

=============  ====  ===========  ===========
Bench          Runs  32e6cff      d16ba0e
=============  ====  ===========  ===========
stage          15    62.5 min     40.0 min
drift          10    50.3 min     33.5 min
untrimmed      20    20.0 min     16.1 min
background     5     19.6 min     16.5 min
model          5     8.9 min      6.3 min
sc_switch      5     5.5 min      6.1 min
bias_startup   5     6.0 min      4.4 min
flow           1     4.3 min      3.5 min
=============  ====  ===========  ===========

The rows of the stage configuration took 27.1 and 19.4 minutes and its
faults 8.4 and 6.7 minutes. A stage run took 4.17 minutes on average in
the first run, seven side by side, 2.67 minutes in the second, and 3.0
minutes alone on the machine between them (181 s, stage, typ, ngspice
rusage), for the same deck and the same time points. Most of the
difference between the two runs is the machine's speed under a full load,
which varied by about half within the hour, and only a small part the two
changes of d16ba0e. The run of record, d16ba0e, is within both limits, and
the row ci_runtime left signoff/pending; the margin of 18% on the CPU time
holds only on a machine as quiet as in that run.

The drift bench repeats the 27 C calibration of the stage bench's ten
samples at typ: the same dies, and the same trim code in each of the ten
(stage and drift, typ, CI of 32e6cff), about two thirds of its 33.5 to
50.3 minutes. signoff runs each bench in a folder of its own and shares no
run between benches, so the repetition stays. It is the largest cut left
if the drawing of the remaining blocks takes CI over its limits again, and
it would need either a way in signoff to hand one bench's run to another,
or a change of the plan.

