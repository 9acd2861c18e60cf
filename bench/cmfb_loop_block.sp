cmfb_loop: CM loop gain around the drawn CMFB alone
* ---------------------------------------------------------------------------
* cmfb_loop_block.sp  CM loop gain around the drawn CMFB
* ---------------------------------------------------------------------------

* The CMFB's configuration lists only the CMFB, so the other blocks come
* from their schematics.
.include $ROOT/circuit/ota_core.spice
.include $ROOT/circuit/bias_gen.spice
.include $ROOT/circuit/sc_network.spice
.include $ROOT/bench/cmfb_loop.inc

.end
