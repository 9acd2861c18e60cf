cmfb_loop: CM loop gain with the SC CMFB in the amplify and phi1 loads
* ---------------------------------------------------------------------------
* cmfb_loop.sp  CM loop gain in the amplify and phi1 loads
* ---------------------------------------------------------------------------

* The stage configuration supplies every block
.include $ROOT/bench/cmfb_loop.inc

.end
