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
