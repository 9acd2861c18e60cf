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
the measured loop gain. The common-mode servo now stands in for the CMFB
at every frequency, because an open output common mode leaves the AC
matrix close to singular at the hot corners, and the offset servo acts at
DC only. Runs: ota_ac and loop at every corner.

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
-40 C the kit's leakage is too small to define them. The bench adds 1e14
ohm from every node to ground, which draws 30 fA at 3 V and makes the
operating point converge at every corner. A power-down pull on each of
those nodes would be the circuit fix, and is not made yet. Run:
bias_startup at every corner, 6.5 to 15.0 ns.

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
overdrive as the mobility falls. No fix has been tried yet. The likely
fix is to shrink those terms, with larger PMOS loads and a lower load
to pair transconductance ratio; the row stays on the pending list.
