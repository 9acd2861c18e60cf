.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings of the plan and their cover
.. ---------------------------------------------------------------------------

=======================
swecal design review
=======================

1. Findings
===========

Each fault that reviewers showed in the plan, with a failing case, is kept below
with its severity, the change made, and the bench or run that covers it. R5, R6,
R9 and P1 are covered by records that are too long for CI: the power-up run
(make powerup) and the crossing runs (make crossings), whose figures are kept in
the design notes, section 6. Case P1 came from a second reading of the plan.
Findings M1 to M5 came from the review of the modes after start-up and the next
drawn blocks, in the second table, and D1 to D4 from the review of the
remaining drawn blocks and the macro, in the third.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 127 to 128 carry with 2% unit sigma gives 0.96 LSB at 3 sigma, against a
       budget taken at 1 sigma
     - high
     - Binary DAC kept, unit sigma of 0.7% or less, units wider than 0.3 um
     - dac_weights prints every bit weight and dnl_lsb at every corner. The
       model bench draws each unit's error in its 1000 draws at every corner
       (offset_trimmed_model)
   * - R2
     - Unit current mirrored from the constant-gm bias makes the step 118 to
       124 uV at fast_hot
     - high
     - Reference made by a replica of the input pair with 50 mV across its
       inputs from an rppd divider of vcm, so the step follows gm1
     - dac_weights lsb_uv at every corner, and the model bench, which takes
       the step at each corner and draws the replica's offset
   * - R3
     - Pair in triode at slow_hot for a tail drain above 0.46 V
     - high
     - Tail drain held at 0.38 to 0.45 V, vbn_cas and vcmi from a replica of the
       input device
     - ota_ac at every corner, with Vds - Vdsat of every OTA device in its log
   * - R4
     - Search loaded 127 and then set the trial bit, ending on 63 for +2 mV
     - high
     - 127 with rounding on is the start-up code only, and the search loads
       1000 0000
     - The logic bench around the stage model over the whole range of both
       signs, and the trim code sequence in the stage log
   * - R5
     - AVDD ramping with rst_n high lets every decision be taken unbiased
     - high
     - bias_ok through a level_down, search held until it has been high for
       the start-up count and restarted when it falls
     - The logic bench drops AVDD in the stage model below the bias flag's
       level mid-search, and the stage bench waits on
       bias_ok. The power-up run of the whole circuit (powerup, typ,
       extracted core) ramps AVDD over 10 us, and in its second case dips
       AVDD mid-search, which restarts the search
   * - R6
     - PMOS headroom at ss and ff with bcs passives, 125 C, 3.0 V
     - medium
     - Vov(pload) + Vov(pcas) budgeted at 0.33 V at typical
     - ota_ac, loop and stage at ss and ff with bcs passives, 125 C, 3.0 V
       (make crossings, extracted core)
   * - R7
     - 66 dB at typical gives 59.2 dB at fast_hot
     - medium
     - A0 designed to 69 dB or more at typical
     - ota_ac at every corner
   * - R8
     - A reversed rounding cell passes every corner run
     - medium
     - Rounding cell in the sign list, its signed shift measured
     - dac_weights round_lsb, the logic bench at +/-0.3 LSB around codes,
       and the model bench, which takes the measured shift
   * - R9
     - level_up at ss, -40 C, DVDD 1.08 V, AVDD 3.6 V never simulated
     - medium
     - level_up designed at that crossing
     - shifter_delay at that crossing (make crossings)
   * - R10
     - CM loop checked only in the amplify load
     - medium
     - cmfb_loop measures the amplify and the phi1 load and keeps the worse
     - cmfb_loop pm_deg at every corner
   * - R11
     - Settling stepped from zero and slewing taken with the whole tail current
     - medium
     - The conversion before the +0.5 V sample takes -0.5 V
     - stage settle_ns at every corner
   * - R12
     - 60/1.0 um pair gives 1.61 mV stage-referred sigma
     - low
     - Pair moved to 90/1.5 um
     - untrimmed offset_mv over 20 mismatch samples
   * - P1
     - A 1 ms AVDD ramp with rst_n high ends the search while AVDD is near
       2.0 V, and the code is kept
     - high
     - rst_n must stay low until AVDD is at least 3.0 V, as well as while DVDD
       ramps
     - bias_startup prints the AVDD at which bias_ok rises on a ramp (2.00 to
       2.29 V over the five corners, schematic, CI run) in the project row
       bias_ok_supply, which confirms the case. The rule is stated in the
       datasheet, and the power-up run (powerup, typ, extracted core)
       releases rst_n that way and ends with done high and the offset
       within 200 uV

2. Modes after start-up
=======================

The modes that follow start-up (background recalibration, recal, code load and
readback, and the range flag) and the order of the next drawn blocks were
reviewed before they were built. Each finding is kept below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A drawn trim DAC adds about 1,130 extracted devices to the 660 kit MOS
       of every whole-circuit run, which would take a stage run to about 10
       minutes and CI to about 50. The background bench was budgeted at
       12 us, shorter than its bias wait, search, busy tail and conversions
     - high
     - The sampling network and the CMFB are drawn next, and the trim DAC
       stays schematic until a merged extraction of its fingers has been
       timed. The background bench is budgeted at 13 to 15 us
     - The CI time of the clean-clone run, at most 30 minutes (design notes,
       sections 3.9 and 3.10), and the background bench's record of
       15.11 us. The sampling network and the CMFB are drawn and signed off
       in their own configurations, and the stage simulates all three drawn
       blocks with their fingers merged (design notes, section 9). The
       trim DAC is drawn with the series nodes of each bit strapped, and
       its 1,516 fingers merge into the schematic's 64 MOS. Stage runs at
       typ and slow_hot with the merged DAC took 7% longer than with the
       schematic DAC, with the same codes and offsets within 0.8 uV
       (design notes, section 10.2)
   * - M2
     - idle high at one edge starts a slot, idle low at the next abandons it
       with busy held four more cycles, and idle high two cycles later starts
       the next slot, so busy never falls and no conversion is valid
     - medium
     - A slot starts only where busy has been low for two whole clock
       cycles, one conversion, after every fall of cal
     - Logic bench: idle toggled every cycle for 400 edges (toggle_case),
       which must leave busy low for two whole cycles again and again and
       take no decision from an abandoned slot, and a check at every edge
       that a slot starts only after two whole cycles with busy low
   * - M3
     - With 24 uV rms of decision noise at slow_hot, a wrong bit-1 decision
       ends a search two codes off about once a second of continuous idle,
       and the code is kept until the next search
     - medium
     - A background result more than one code from the kept code is taken
       only when the next result equals it
     - Logic bench: fifteen searches with idle held high (held_idle_case),
       in which single results two and three codes away are not kept and
       confirmed ones are, and a wrong bit-1 decision forced for one search
       in both directions (wrong_decision_case). The model row
       offset_background_model at every corner, with 8 background searches
       in each of 1000 draws, and the ramp of make tracking
   * - M4
     - A copy of the shadow register made during the strobe cycle carries
       bit 0 at its trial value, so a correct 126 is kept as 127
     - medium
     - The kept code takes the shadow register with bit 0 decided, at the
       edge that ends the last slot, where cal falls
     - Logic bench: the kept code after searches whose last decision keeps
       bit 0 and after ones that clear it (held_idle_case), and a check at
       every edge that trim equals the kept code outside slots. The
       background bench keeps 127 after a last decision of 1 at every corner
   * - M5
     - The first conversion after a slot whose trial code railed the outputs
       comes two phase periods after cal falls, while the CMFB only about
       halves a common-mode error each period, which moved the offset by 55
       to 136 uV
     - medium
     - busy falls two phase periods after cal falls, to be lengthened if the
       first conversion after busy falls misses the start-up rows
     - The background bench at every corner (rows background_offset and
       background_function), which reads the first conversion after busy
       falls, after a search whose bit-6 slot railed the outputs. The
       offset came within 0.1 uV of the stage bench's, so the tail was not
       lengthened

3. Remaining drawn blocks and the macro
=======================================

The plan to draw the trim DAC, the bias generator, the latch, the phase
generator, the level shifters and then the analog macro was reviewed before
the drawing started. Each finding is kept below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - dac_weights probed xrep_p and xrtail by name, and the model bench read
       xref, xrep_p and xrep_n by name. A merged extraction renames every
       device, so both would stop at every corner once the DAC is drawn
     - high
     - dac_weights prints node voltages only. The model finds the reference
       diode, the replica pair and every unit stack by their terminals in
       the simulated netlist (gate vbp, the switch that steers into xp, the
       divider taps vhi and vlo), and takes c_cal from the extracted outp
       wiring
     - dac_weights at every corner in the DAC's own configuration, and the
       model bench at every corner in the stage configuration, both on the
       merged extraction of the drawn DAC. Tests of the model fit find the
       DAC in a netlist whose devices are renamed and turned
   * - D2
     - pcas_ref_source and dac_bit6_size patched only the schematics, which no
       bench simulates once both blocks are drawn, so both faults would be
       missed
     - high
     - Each patch changes the schematic and the layout script alike and sets
       a build key that rebuilds the merged extraction, so LVS still matches
       and the simulated netlist carries the slip
     - The stage configuration's faults in CI: pcas_ref_source must fail
       ota_dc_gain and dac_bit6_size must fail offset_trimmed_model, each on
       the rebuilt extraction
   * - D3
     - Seven more configurations with DRC, LVS and a row at five corners,
       three of them repeating benches of the stage configuration, would take
       CI to 220 to 240 CPU minutes
     - high
     - A block row moves into the block's own configuration with its bench
       and is never copied. dac_weights and its printed rows moved to the
       DAC's configuration, which signs off on the merged extraction. The
       bias generator's row comes from a bench of its own (bias_gm), and the
       locked start-up row stays in the stage configuration
     - The CPU time of the clean-clone CI run, recorded after each drawing
       (design notes, sections 10.8, 10.9 and 10.13 to 10.17). With the DAC
       and the bias generator drawn, the run of record (d16ba0e) took 27.8
       minutes and 156.4 CPU minutes, within both limits, where the same
       decks had taken 37.9 and 212.2 an hour before, when the machine ran
       slower under a full load
   * - D4
     - A macro listed in the stage configuration hides its children's
       layouts, so the locked OTA gain, loop and CM phase margin and start-up
       rows would be judged on schematics
     - high
     - swecal_analog is never listed in the stage configuration. The macro is
       signed off in its own configuration, and its wiring reaches the
       whole-circuit benches as its top-level extraction with the leaves
       abstracted
     - Not covered yet, because the macro is not drawn. It is covered once
       the macro is drawn, by reading the netlists that signoff writes for
       one whole-circuit bench and one block bench

