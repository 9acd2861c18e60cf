* ---------------------------------------------------------------------------
* level_up.spice  DVDD to AVDD level shifter, true and complement
* ---------------------------------------------------------------------------

.subckt level_up in out outb dvdd avdd avss

* input complement on the logic supply
xinv    inb    in     dvdd   avss  sg13g2_inv_1

* ---------------------------------------------------------------------------
* Cross-coupled stage
* ---------------------------------------------------------------------------

* The pull-downs see only DVDD on their gates (0.24 V of overdrive at ss,
* -40 C and 1.08 V) while the PMOS see the full AVDD, so the PMOS are long
* and narrow and the NMOS are wide to win by a factor of four or more.
xpd_t   hb     in     avss   avss  sg13_hv_nmos w=6u   l=0.45u ng=2  ; 220 uA at the crossing
xpd_c   ht     inb    avss   avss  sg13_hv_nmos w=6u   l=0.45u ng=2
xpu_t   ht     hb     avdd   avdd  sg13_hv_pmos w=0.5u l=2u          ; current-starved keeper
xpu_c   hb     ht     avdd   avdd  sg13_hv_pmos w=0.5u l=2u

* ---------------------------------------------------------------------------
* Output buffers
* ---------------------------------------------------------------------------

* Equal buffers on ht and hb keep the two latch nodes loaded alike.
xbt1_p  ot     ht     avdd   avdd  sg13_hv_pmos w=1u   l=0.4u
xbt1_n  ot     ht     avss   avss  sg13_hv_nmos w=0.5u l=0.45u
xbt2_p  out    ot     avdd   avdd  sg13_hv_pmos w=8u   l=0.4u  ng=2  ; 300 fF adds about 0.5 ns
xbt2_n  out    ot     avss   avss  sg13_hv_nmos w=4u   l=0.45u ng=2

xbc1_p  oc     hb     avdd   avdd  sg13_hv_pmos w=1u   l=0.4u
xbc1_n  oc     hb     avss   avss  sg13_hv_nmos w=0.5u l=0.45u
xbc2_p  outb   oc     avdd   avdd  sg13_hv_pmos w=8u   l=0.4u  ng=2
xbc2_n  outb   oc     avss   avss  sg13_hv_nmos w=4u   l=0.45u ng=2

.ends level_up
