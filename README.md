# swecal

swecal is a fully differential switched-capacitor stage with a gain of two for
IHP SG13G2. It sits ahead of a 12-bit SAR converter, runs from a 3.0 to 3.6 V
analog supply on sg13_hv MOS over -40 to 125 C, and trims its own offset at
start-up to within 200 uV at its input. The amplifier is a single-stage
telescopic cascode OTA whose load sets its dominant pole. At start-up the OTA
is used open loop as an integrating preamplifier, and an 8-bit current DAC in
its cascode nodes is set by a successive-approximation search in logic at
1.2 V. After start-up the logic repeats the search in the background
whenever the converter leaves the stage idle, and the code can be searched
again, loaded and read back.

## 1. Block diagram

```
   phi1 phi1e phi2 (AVDD)      cal, cal_reset
          |                        |
     +-----------+  switch drives  |
     | phase_gen |-----------------+----------------------+
     +-----------+                                        |
                                                          v
 inp/inn --->[ sc_network: Cs = Cf = 1 pF, switches ]--> ota_core --+--> outp/outn
 vcm 1.65 V        ^ vcmi                 xp, xn ^   ^ vbp_load     |
                   |                             |   +--- cmfb <-----+
              +----------+  vbn_rep  +----------+ |
              | bias_gen |---------->| trim_dac |-+       latch <--- strobe
              +----------+           +----------+           | decision
                bias_ok  ^ bias_pd      ^ b[7:0], round     |
                   |     |              |                   |
  level_down x2 <--+     +-- level_up x13 <-- sg13g2_buf_2 x13 <-- swecal_ctrl
  (decision, bias_ok)                                        (SystemVerilog, DVDD)
```

## 2. Results

The OTA core, the sampling network, the CMFB, the trim DAC and the bias
generator are drawn. Each of them is signed off in its own configuration,
extracted with capacitance only, and the stage simulates all five from
Magic's extraction with the parallel fingers of each device merged ("five
drawn blocks" below). The latch, the phase generator and the level
shifters are simulated from their schematics, with estimated wire loads
between blocks. The table gives each row of the specification with its
latest figure and the run that made it. "CI" is the clean-clone run of
`.ci/run` on commit d16ba0e, whose sign-off reports hold the figure of
every row at each corner and mismatch sample.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Offset after calibration | within 200 uV | 19.8 to 21.2 uV | stage, five corners, five drawn blocks, CI |
| Trim code found | not 0 or 255 | 127 | stage, five corners, five drawn blocks, CI |
| Calibration cycles after reset | at most 160 | 117 to 118 | stage, five corners, five drawn blocks, CI |
| Settling of a 1 V step to 0.1% | at most 90 ns | 23.5 to 34.6 ns | stage, five corners, five drawn blocks, CI |
| Settled output for +0.5 V in | 0.995 to 1.005 V | 0.99933 V | stage, typ, five drawn blocks, CI |
| Settled output for +0.5 V in | 0.99 to 1.01 V | 0.99905 to 0.99938 V | stage, five corners, five drawn blocks, CI |
| Supply power | at most 2 mW | 1.001 mW | stage, typ, five drawn blocks, CI |
| Offset after calibration, mismatch | within 200 uV | -40.4 to +60.1 uV | stage, typ, 10 mismatch samples, five drawn blocks, CI |
| Trim code found, mismatch | not 0 or 255 | 107 to 149 | stage, typ, 10 mismatch samples, five drawn blocks, CI |
| Untrimmed offset sigma | at most 3 mV, stretch 1.5 mV | 1.253 mV | untrimmed, typ, 20 mismatch samples, five drawn blocks, CI |
| OTA DC gain | at least 60 dB | 73.2 to 74.7 dB | ota_ac, five corners, extracted core, CMFB and bias, CI (and the core's configuration) |
| Loop phase margin, 200 fF | at least 60 deg | 82.8 to 85.1 deg | loop, five corners, extracted core, CMFB and bias, CI |
| CM loop phase margin, worse load | at least 45 deg | 79.8 to 81.6 deg | cmfb_loop, five corners, extracted core, network, CMFB and bias, CI |
| Bias start-up | at most 2000 ns | 16.0 to 53.5 ns | bias_startup, five corners, extracted core and bias, CI |
| Drift, 27 C calibration to 125 C, mismatch | within 200 uV (stretch) | -278 to +353 uV, missed | drift, typ, 10 mismatch samples, five drawn blocks, CI |
| AVDD at which bias_ok rises on a ramp | below 3.0 V (own) | 2.05 to 2.36 V | bias_startup, five corners, extracted core and bias, CI |
| Trim step at the OTA input | 59.5 to 80.5 uV (own) | 69.9 to 70.8 uV | dac_weights, five corners, extracted core and DAC, CI (the DAC's configuration) |
| Worst carry DNL | within 0.33 LSB (own) | -0.004 LSB | dac_weights, five corners, extracted core and DAC, CI (the DAC's configuration) |
| Rounding shift | 0.4 to 0.6 LSB (own) | 0.501 LSB | dac_weights, five corners, extracted core and DAC, CI (the DAC's configuration) |
| Input pair gm under the bias generator | 0.65 to 0.97 mS (own) | 0.707 to 0.904 mS | bias_gm, five corners, extracted bias, CI (the bias generator's configuration) |
| level_up delay | at most 10 ns (own) | 1.12 to 2.62 ns | shifter_delay, five corners, schematic, CI |
| Network closed-loop gain | 1.992 to 2.008 (own) | 1.9982 to 1.9987 | sc_gain, five corners, extracted network, CI (the network's configuration) |
| CMFB phase margin | at least 45 deg (own) | 80.4 to 82.6 deg | cmfb_loop, five corners, extracted CMFB, CI (the CMFB's configuration) |
| LU.b, N+ area within 20 um of a tie | no violation (own) | 0, worst 17.3 um | layout_rules, GDS of the five drawn blocks, CI |
| Wide-metal spacing | no violation (own) | 0 | layout_rules, GDS of the five drawn blocks, CI |
| Drawn blocks DRC and LVS | clean | 0 errors, match, in each of the five | signoff run of each block's configuration, CI |
| Offset after calibration, 1000 draws | within 200 uV | worst 89.2 to 137.5 uV | model, five corners, fitted from the five drawn blocks, CI |
| Model against transistors, settled output | within 2 mV | 0.35 to 0.43 mV | model, five corners, five drawn blocks, CI |
| Logic bench failures, unknown outputs after reset | 0 | 0 and 0 | rtl, around the stage model, CI |
| Routing violations, setup and hold slack | 0, at least 0 ns | 0, 74.6 ns, 0.115 ns | flow, slow and fast Liberty with a 5% derate, CI |
| Gain error and INL at 0.5 V in | (record) | -0.70 mV and 5.7 uV | linearity, typ, extracted core, make linearity |
| Offset after a background search | within 200 uV (own) | 20.4 to 22.1 uV | background, five corners, five drawn blocks, CI |
| Settled output after a background search | 0.99 to 1.01 V (own) | 0.99905 to 0.99938 V | background, five corners, five drawn blocks, CI |
| Worst kept offset, background searches, 1000 draws | within 200 uV (own) | worst 90.5 to 137.5 uV | model, five corners, fitted from the five drawn blocks, CI |
| Worst offset over a 27 to 125 C ramp, code held | (record) | 247.5 uV | tracking, typ, 1000 draws, model of the extracted core, make tracking |
| Worst offset over a 27 to 125 C ramp, background on | (record) | 134.4 uV | tracking, typ, 1000 draws, model of the extracted core, make tracking |

Rows marked (own) are the project's rows on blocks, layout and the modes
after start-up. The block rows of the stage configuration are printed and
gate nothing. The two layout rows and the three rows of the modes gate the
stage configuration, and the rows of the network, the CMFB, the DAC's trim
step and the bias generator's gm gate the configurations of those blocks.

Against the CI run with three drawn blocks (8167afc), the offset after
calibration at the five corners moved from 19.5 to 21.1 uV to 19.8 to
21.2 uV, the settling from 23.2 to 34.5 ns to 23.5 to 34.6 ns, the trim step
stayed at 69.9 to 70.8 uV, and the supply power went from 1.010 to
1.001 mW: the extracted resistors of the bias generator lie about 1% above
their schematic values, which took it to 0.998 mW in the first runs with
five drawn blocks, and the looser Newton tolerance of the whole-circuit
benches moved the start of the search by one clock cycle, and the power
with it, by 0.3% (design notes, section 10.14). The mismatch figures moved
because the same seeds now give other dies: the untrimmed sigma went from
1.004 to 1.253 mV, within the spread of 20 samples and near the model's
1.20 mV, and the held-code drift of the ten samples went from -156 to
+179 uV to -278 to +353 uV, which misses the stretch row and stands on
signoff/pending (design notes, section 10.10).

The power-up record was made again with the current logic and the five
drawn blocks, and both cases end with done high and the offset within
200 uV at typ, slow_cold and fast_hot (powerup, design notes, section 6.2).
Three records are from earlier designs and were not run again: the
crossings (make crossings) with the logic before the modes after start-up
and the core alone drawn, and the linearity and tracking records with the
core alone drawn and extracted finger by finger.

The datasheet, doc/datasheet.rst, gives every row with its figure, the
offsets before and after trim, the linearity, the noise estimates and the
start-up rule, and `make datasheet` writes it from the last sign-off run.
The stage bench run time and the CI time (section 7) are missed and stand
on signoff/pending.

The five drawn blocks are shown below (`make layout-png`). The core holds
its input pair and PMOS loads in common centroid between dummies. Each side
of the network holds Cs and Cf as two units each, AB over BA inside a ring
of dummy capacitors, with the sides mirrored about the centre line and the
top plates on the summing nodes. The CMFB holds the sensing and refresh
capacitors of both sides in one common-centroid array with a dummy ring.
Magic's extraction puts 23.95 fF of wiring on each summing node, 14.08 fF
of it to avss and 4.6 fF to each bottom plate of the side, with the two
sides equal to the printed precision (signoff extract of the network).

The DAC holds its 255 units, the rounding cell and the reference diode in
one array of 37 rows, in which the centroid of every bit but the single
unit of bit 0 lies at the array centre, with dummy units at the row ends
and dummy rows outside. The series nodes of each bit are strapped, so its
1,516 fingers merge into the schematic's 64 MOS. Its steering switches are
mirrored, and the extraction puts 5.45 fF on each of xp and xn, equal to
below 0.001 fF. It measures 472.0 by 259.7 um. The bias generator holds
its 1:4 pair as B B A B B between dummies and every resistor as unit
strips between dummy strips, in 114.0 by 75.9 um.

![OTA core](doc/ota_core_layout.png)
![Sampling network](doc/sc_network_layout.png)
![CMFB](doc/cmfb_layout.png)
![Trim DAC](doc/trim_dac_layout.png)
![Bias generator](doc/bias_gen_layout.png)

## 3. Operation

### 3.1 Start-up

rst_n must be held low while DVDD ramps and until AVDD has reached at least
3.0 V. The bias generator then starts on the release of bias_pd, and the
logic waits until bias_ok has been high for 32 clock cycles before it starts
the search. If bias_ok falls at any time, the search restarts. An AVDD ramp
with rst_n already high lets the search finish while the OTA has no
headroom, and the wrong code would be kept, because bias_ok only reports
the bias.

### 3.2 Calibration

The search loads 1000 0000 and decides one bit in ten clock cycles: one
cycle with the outputs shorted, eight cycles of open-loop integration, and
one cycle in which the latch is strobed. done rises 113 cycles after the
synchronised bias_ok goes high. The half-LSB rounding cell is on during the search and off
afterwards. The first conversion after done must be discarded, because cal
can fall in the middle of a phase.

### 3.3 Modes after start-up

While done and idle are high, the logic repeats the search one bit per slot
in a shadow register, with cal high and the DAC on the trial code. A slot
takes ten clock cycles, and slots run back to back while idle stays high,
so a background search takes 80 cycles. When the last slot ends, cal
falls, the DAC returns to the kept code, and the result is kept if it lies
within one code of the kept code, or if it equals the result of the search
before. busy falls four cycles after cal falls. A new slot starts only
after busy has been low for two cycles, one whole conversion. idle must be
raised only when the stage will not be used for the next 14 cycles, and
the stage output must not be used while busy is high. If idle falls in a
slot, the slot is abandoned at the next edge without a decision.

A recal pulse runs the whole search again without the bias wait. A
code_load pulse sets the kept code to code_in in any state. In the bias
wait it makes a warm start, in which done rises at the end of the wait
with the loaded code and no search runs. code_load takes priority over
recal, and recal over idle. at_limit is set by a kept search result of 0
or 255 and cleared by the next one inside the range.

### 3.4 Ports

The ports of the analog top level are listed in the following table.

| Port | Direction | Supply | Function |
|---|---|---|---|
| inp, inn | in | AVDD | differential input, +/-0.5 V around vcm |
| outp, outn | out | AVDD | differential output, +/-1 V around vcm |
| vcm | in | AVDD | 1.65 V output common-mode reference |
| phi1, phi1e, phi2 | in | AVDD | sample, early sample and amplify phases |
| clk, rst_n | in | DVDD | 10 MHz logic clock and reset |
| done | out | DVDD | calibration finished |
| idle | in | DVDD | the stage will not be used for at least 14 cycles |
| recal | in | DVDD | one-cycle pulse, search again |
| code_in[7:0], code_load | in | DVDD | one-cycle pulse on code_load loads the kept code |
| code[7:0] | out | DVDD | kept code |
| busy | out | DVDD | stage output not valid |
| at_limit | out | DVDD | last kept search result is 0 or 255 |
| avdd, dvdd, avss | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

## 4. Files

| Path | Content |
|---|---|
| circuit/ | one hand-written SPICE subcircuit a block, and the analog top level |
| rtl/ | swecal_ctrl, its d_cosim wrapper, its bench around the stage model and its reset test |
| model/ | real-number SystemVerilog model of the stage and its harness for the mismatch draws |
| flow/ | script, settings and constraints of the OpenROAD flow of swecal_ctrl |
| bench/ | ngspice benches, the stimulus generator, the drift, model, linearity and tracking commands and the records outside CI |
| layout/ | Magic scripts of the five drawn blocks, the EXTBlock step of their GDS, the finger merge of their extraction and the plot script |
| swecal/ | measurements, noise estimates, the model fit and draws, the datasheet and its plots, and the own layout rule script |
| signoff/ | sign-off configurations of the stage and the five drawn blocks, their corners, locked limits and the pending list |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | datasheet and its plots, linearity record, design review table and design notes |

## 5. Verification and sign-off

The project needs the `signoff` command, which is installed on the design
machine and is the project's sign-off. It runs every bench at the five
corners of the specification and over fixed-seed mismatch, and judges each
row. Only a last line of SIGNOFF PASS is signed off. While rows are still
open, the run ends SIGNOFF OPEN, and signoff/pending lists each open row
with its figure and reason.

The logic bench is a self-checking Icarus bench of the RTL around the stage
model. It sweeps offsets over the whole trim range in both signs and at
+/-0.3 LSB around codes, drops AVDD below the bias flag's level in the
middle of a search, and asserts rst_n in the middle of a search. It also
holds idle high over fifteen background searches, abandons slots at
several edges, toggles idle every cycle, and applies recal, code_load, a
bias loss and a reset in slots and searches. A second Icarus test fails on
any unknown output after reset. The OpenROAD flow of
the logic is the stock ORFS flow under $FLOW_HOME, run by flow/flow.py.

Each drawn block has a configuration of its own (signoff/ota_core.toml,
sc_network.toml, cmfb.toml, trim_dac.toml and bias_gen.toml), which holds
zero DRC errors, an LVS match and the block's row on its extraction at the
five corners. The decks of these configurations take the blocks that are
not drawn from their schematics. The DAC's configuration signs off on its
merged extraction, holds the extracted core through which its weights are
read, and runs dac_weights, which the stage configuration no longer runs.
The bias generator's row is the input pair's gm under the drawn generator
(bias_gm), because the locked start-up row stays in the stage
configuration.

Planted faults in tests/faults/ must each fail a check that passes without
them: three in circuits, two in the logic, and three in the layout scripts
(a drain strip of the core's input pair on the wrong bus, a sign slip that
carries one summing-node channel of the network over the centre line onto
the other, and the DAC's rounding switches drawn with each other's gate,
which LVS must catch). The circuit faults on the bias generator and the
DAC are slips carried into the drawing, so each patches the schematic and
the layout script alike and rebuilds the merged extraction.

## 6. Running

The kit must be under $PDK_ROOT and the OpenROAD flow under $FLOW_HOME,
with ngspice, Icarus Verilog, Verilator, Magic, OpenROAD, Yosys and
`signoff` on the path, and the klayout Python module importable from python3. On a fresh machine the following two commands set up and run the
whole circuit at typical and then the tests.

```
python3 -m pip install pytest
make typ test
```

`make typ` builds the logic for d_cosim and the drawn blocks, and prints
the residual offset, the trim code and the settled output. `make corners`
and `make mc SEED=7` repeat the stage bench at the other corners and over
mismatch, and `make signoff` runs the stage's sign-off. CI runs `.ci/run`.

The five drawn blocks are drawn by `make gds` into build/layout/, one GDS a
block, and layout/extblock.py adds the EXTBlock layer over every rppd body,
which Magic leaves out. `make merged` extracts each block with its own
configuration and merges the parallel fingers of each device into
build/merged, which the stage configuration simulates. It also drops the
nets of the resistor bodies, which no terminal reaches. `make layout` runs
each block's own sign-off (DRC, LVS and its row on the extracted block at
the five corners: the OTA gain, the network's closed-loop gain, the CMFB's
phase margin, the trim step and the input pair's gm), and
`make layout-png` redraws the plots doc/*_layout.png, which needs
matplotlib.

`make model` runs the model bench at the five corners. At each corner it
fits the model from its block benches, runs 1000 fixed-seed mismatch draws
of the search in the model, in a harness that Verilator compiles, and
compares the model's settled output with a held-code run of the whole
circuit. `make rtl` runs the logic bench, the
reset test and the OpenROAD flow of swecal_ctrl, whose work folder is
build/flow. `make datasheet` writes doc/datasheet.rst and its plots from
the last sign-off run in build/signoff, so `make signoff` must have run
first, and it needs matplotlib (`python3 -m pip install matplotlib`).

`make tracking` is a record too long for CI. It fits the model at typ
process at 27 C and at 125 C, calibrates 1000 draws at 27 C, and ramps
them to 125 C over 98 background searches, once with the code held and
once with continuous idle. It writes doc/tracking.txt, which the datasheet
reads.

`make linearity` is a record too long for CI. It runs the held-code bench
at nine inputs over +/-0.5 V at typ and the model at 41, three runs at a
time, and writes doc/linearity.csv, which the datasheet reads.

Two further records are too long for CI and are run by hand, with their figures
kept in the design notes, section 6. `make powerup` runs the whole circuit
from zero with AVDD ramped over 10 us, and a second case with a supply dip
in the middle of the search. `make crossings` runs each block bench at the
crossings of the ranges, and the stage at the three hot crossings at 3.0 V.

## 7. Run times

The stage bench at typ took 3.0 to 3.1 minutes on one thread alone on the
design machine (181 and 184 s, stage deck, five drawn blocks), against a
target of 3 minutes, which is still open. CI (`.ci/run` on a clean clone
with an empty HOME) took 27.8 minutes and 156.4 CPU minutes on the 8 cores
of the design machine on commit d16ba0e, within 30 minutes and 190 CPU
minutes. The same stage decks had taken 37.9 minutes and 212.2 CPU minutes
on commit 32e6cff an hour before, when each stage run took 4.2 minutes in
CI against 2.7 in the later run and 3.0 alone between them, so the
machine's speed under a full load varies by about half and the margin
holds only on a quiet machine. The solver settings and records behind
these times are in the design notes, sections 3.8 to 3.10 and 10.8 to
10.17.

The supply power row is the power drawn from AVDD, DVDD and vcm in the
stage transient. The DVDD part is that of the kit buffers and the level
shifters; the logic itself runs in d_cosim, so its power is not simulated.
