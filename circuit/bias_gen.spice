* ---------------------------------------------------------------------------
* bias_gen.spice  Constant-gm bias with replicas, start-up and ready flag
* ---------------------------------------------------------------------------

.subckt bias_gen bias_pd vbn_tail vbn_cas vbp_cas vbp_ref vcmi vbn_rep bias_ok_hv avdd avss

* ---------------------------------------------------------------------------
* Beta multiplier, 5 uA a branch
* ---------------------------------------------------------------------------

xcore1   vbn_tail vbn_tail avss   avss sg13_hv_nmos w=2.5u l=2u   ng=1  ; tail density 2 uA/um, also the tail mirror
xcore2   pgate    vbn_tail rsrc   avss sg13_hv_nmos w=10u  l=2u   ng=4  ; K = 4
xrcore   rsrc     avss     avss   rppd w=1u l=98u                       ; 25 kohm, sets gm near 1/R
xcorep1  vbn_tail pgate    avdd   avdd sg13_hv_pmos w=5u   l=2u   ng=1  ; PMOS unit, 5 uA
xcorep2  pgate    pgate    avdd   avdd sg13_hv_pmos w=5u   l=2u   ng=1

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* The pull-up is three long, always-on devices in series so that it stays
* near 1 uA and the detector wins at a fifth of the nominal current. Their
* gates sit on avss, not on bias_pd, so that no node of the stack floats in
* power-down, where a floating node stalled the transient solver.
xsu_wp1  su1      avss     avdd   avdd sg13_hv_pmos w=0.3u l=10u
xsu_wp2  su2      avss     su1    avdd sg13_hv_pmos w=0.3u l=10u
xsu_wp3  su3      avss     su2    avdd sg13_hv_pmos w=0.3u l=10u
xsu_sw   sense    bias_pd  su3    avdd sg13_hv_pmos w=1u   l=0.5u        ; opens the pull-up in power-down
xsu_det  sense    vbn_tail avss   avss sg13_hv_nmos w=2.5u l=2u
xsu_kick pgate    sense    avss   avss sg13_hv_nmos w=1u   l=1u

* ---------------------------------------------------------------------------
* Ready flag
* ---------------------------------------------------------------------------

* supply check, hdet stays low until the PMOS copy has headroom above a diode
xlv_p    lvh      pgate    avdd   avdd sg13_hv_pmos w=2u   l=2u         ; 2 uA
xlv_d    lvh      lvh      hdet   avss sg13_hv_nmos w=0.5u l=4u
xlv_s    hdet     vbn_tail avss   avss sg13_hv_nmos w=0.5u l=2u         ; sinks half the copy
xlv_pu   lowv     pgate    avdd   avdd sg13_hv_pmos w=0.5u l=2u
xlv_n    lowv     hdet     avss   avss sg13_hv_nmos w=1u   l=1u

* starved inverter delays the rising edge
xok_src  okp      pgate    avdd   avdd sg13_hv_pmos w=1u   l=2u         ; 1 uA into the delay cap
xok_p1   okd      sense    okp    avdd sg13_hv_pmos w=1u   l=0.5u
xok_n1   okd      sense    avss   avss sg13_hv_nmos w=1u   l=0.5u
xok_lv   okd      lowv     avss   avss sg13_hv_nmos w=1u   l=0.5u
xcok     okd      avss     cap_cmim w=14u l=14u                          ; 0.3 pF, about 300 ns
xok_p2   okb      okd      avdd   avdd sg13_hv_pmos w=2u   l=0.5u
xok_n2   okb      okd      avss   avss sg13_hv_nmos w=1u   l=0.5u
xok_p3   bias_ok_hv okb    avdd   avdd sg13_hv_pmos w=4u   l=0.5u
xok_n3   bias_ok_hv okb    avss   avss sg13_hv_nmos w=2u   l=0.5u

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------

xpd_p    pdb      bias_pd  avdd   avdd sg13_hv_pmos w=1u   l=0.5u
xpd_n    pdb      bias_pd  avss   avss sg13_hv_nmos w=1u   l=0.5u
xpd_pg   pgate    pdb      avdd   avdd sg13_hv_pmos w=2u   l=0.5u
xpd_bn   vbn_tail bias_pd  avss   avss sg13_hv_nmos w=2u   l=0.5u
xpd_su   sense    bias_pd  avss   avss sg13_hv_nmos w=1u   l=0.5u
xpd_ok   okd      bias_pd  avss   avss sg13_hv_nmos w=1u   l=0.5u
xpd_rep  vbn_rep  bias_pd  avss   avss sg13_hv_nmos w=1u   l=0.5u
xpd_nc   vbn_cas  bias_pd  avss   avss sg13_hv_nmos w=1u   l=0.5u
xpd_cg   cmig     bias_pd  avss   avss sg13_hv_nmos w=1u   l=0.5u
xpd_cmi  vcmi     bias_pd  avss   avss sg13_hv_nmos w=1u   l=0.5u
xpd_pc   vbp_cas  pdb      avdd   avdd sg13_hv_pmos w=1u   l=0.5u
xpd_pr   vbp_ref  pdb      avdd   avdd sg13_hv_pmos w=1u   l=0.5u

* Pulls on the nodes that every other device leaves open in power-down.
* Without them the operating point of the start-up testbench failed at
* slow_cold, because leakage alone cannot define these nodes there. They
* carry only leakage, so they are small.
xpd_hd   hdet     bias_pd  avss   avss sg13_hv_nmos w=0.5u l=0.5u       ; supply check reads low
xpd_lh   lvh      bias_pd  avss   avss sg13_hv_nmos w=0.5u l=0.5u       ; xlv_d unfed while xlv_p is off
xpd_lv   lowv     pdb      avdd   avdd sg13_hv_pmos w=0.5u l=0.5u       ; low-supply flag asserted
xpd_op   okp      bias_pd  avss   avss sg13_hv_nmos w=0.5u l=0.5u       ; level of okd, so xok_p1 stays off
xpd_cr   cmir     bias_pd  avss   avss sg13_hv_nmos w=0.5u l=0.5u       ; both replica diodes unfed while xcmi_p is off
xpd_rc   refc     pdb      avdd   avdd sg13_hv_pmos w=0.5u l=0.5u       ; level of vbp_ref and vbp_cas, xref_l and xref_c off

* ---------------------------------------------------------------------------
* DAC replica tail bias
* ---------------------------------------------------------------------------

xrep_p   vbn_rep  pgate    avdd   avdd sg13_hv_pmos w=5u   l=2u   ng=1
xrep_n   vbn_rep  vbn_rep  avss   avss sg13_hv_nmos w=2.5u l=2u   ng=1  ; 2 uA/um, same as the tail

* ---------------------------------------------------------------------------
* Input common mode and NMOS cascode bias
* ---------------------------------------------------------------------------

* Both stacks return through xrtd, so the replica source sits where the tail
* drain must be and the cascode gate is built on top of that node.
xcmi_p   cmig     pgate    avdd   avdd sg13_hv_pmos w=8u   l=2u   ng=2  ; 8 uA
xcmi_f   cmig     cmig     cmir   avss sg13_hv_nmos w=8u   l=1u   ng=1  ; follower replica, same density
xcmi_r   cmir     cmir     taild  avss sg13_hv_nmos w=9u   l=1.5u ng=1  ; one input pair finger at 8 uA
xrtd     taild    avss     avss   rppd w=1u l=97u                       ; tail drain, I*R tracks the tail Vdsat

xnc_p    vbn_cas  pgate    avdd   avdd sg13_hv_pmos w=5u   l=2u   ng=1
xnc_r    vbn_cas  vbn_cas  ncs    avss sg13_hv_nmos w=5u   l=1u   ng=1  ; NMOS cascode density
xrnc     ncs      taild    avss   rppd w=1u l=210u                      ; input pair Vds

* vcmi follower
xcmi_sf  avdd     cmig     vcmi   avss sg13_hv_nmos w=40u  l=1u   ng=4  ; 40 uA, about 1.6 kohm out
xcmi_sk  vcmi     vbn_tail avss   avss sg13_hv_nmos w=20u  l=2u   ng=8

* ---------------------------------------------------------------------------
* PMOS cascode and load reference
* ---------------------------------------------------------------------------

xrpc     avdd     pcs      avss   rppd w=1u l=230u                      ; load Vsd, I*R tracks its Vdsat
xpc_r    vbp_cas  vbp_cas  pcs    avdd sg13_hv_pmos w=10u  l=0.5u ng=1  ; PMOS cascode density
xpc_n    vbp_cas  vbn_tail avss   avss sg13_hv_nmos w=2.5u l=2u   ng=1

xref_l   refc     vbp_ref  avdd   avdd sg13_hv_pmos w=10u  l=1.5u ng=1  ; load density at 5 uA
xref_c   vbp_ref  vbp_cas  refc   avdd sg13_hv_pmos w=10u  l=0.5u ng=1
xref_n   vbp_ref  vbn_tail avss   avss sg13_hv_nmos w=2.5u l=2u   ng=1

.ends bias_gen
