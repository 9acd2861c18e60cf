* ---------------------------------------------------------------------------
* modes_off.inc  Mode inputs of the trim logic held low
* ---------------------------------------------------------------------------

ridle  idle      0 1k
rrecal recal     0 1k
rload  code_load 0 1k
rcode7 code_in7  0 1k
rcode6 code_in6  0 1k
rcode5 code_in5  0 1k
rcode4 code_in4  0 1k
rcode3 code_in3  0 1k
rcode2 code_in2  0 1k
rcode1 code_in1  0 1k
rcode0 code_in0  0 1k
