* ---------------------------------------------------------------------------
* latch.spice  StrongARM comparator with SR output latch
* ---------------------------------------------------------------------------

.subckt latch outp outn strobe decision_hv avdd avss

* ---------------------------------------------------------------------------
* StrongARM core
* ---------------------------------------------------------------------------

xtail   tail   strobe avss   avss  sg13_hv_nmos w=8u   l=0.45u ng=2  ; decides within 3.5 ns at 0.9 V common mode
xin_p   fp     outp   tail   avss  sg13_hv_nmos w=24u  l=1u    ng=4  ; 1.4 mV Vt sigma each
xin_n   fn     outn   tail   avss  sg13_hv_nmos w=24u  l=1u    ng=4

* lp falls first when outp is above outn
xlat_np lp     ln     fp     avss  sg13_hv_nmos w=4u   l=1u          ; L=1 keeps their share of offset near 2 mV
xlat_nn ln     lp     fn     avss  sg13_hv_nmos w=4u   l=1u
xlat_pp lp     ln     avdd   avdd  sg13_hv_pmos w=4u   l=1u
xlat_pn ln     lp     avdd   avdd  sg13_hv_pmos w=4u   l=1u

* precharge while strobe is low
xrst_lp lp     strobe avdd   avdd  sg13_hv_pmos w=1u   l=0.4u
xrst_ln ln     strobe avdd   avdd  sg13_hv_pmos w=1u   l=0.4u
xrst_fp fp     strobe avdd   avdd  sg13_hv_pmos w=1u   l=0.4u
xrst_fn fn     strobe avdd   avdd  sg13_hv_pmos w=1u   l=0.4u

* ---------------------------------------------------------------------------
* SR latch and output
* ---------------------------------------------------------------------------

* Inverters isolate lp and ln from the latch. Driving the NOR gates directly
* loaded the two nodes unequally with the held state, and small inputs then
* repeated the previous decision.
xbp_p   sp     lp     avdd   avdd  sg13_hv_pmos w=1u   l=0.4u
xbp_n   sp     lp     avss   avss  sg13_hv_nmos w=0.5u l=0.45u
xbn_p   sn     ln     avdd   avdd  sg13_hv_pmos w=1u   l=0.4u
xbn_n   sn     ln     avss   avss  sg13_hv_nmos w=0.5u l=0.45u

* NOR pair holds the last decision while sp and sn sit low
xsq_pa  nq1    sn     avdd   avdd  sg13_hv_pmos w=2u   l=0.4u
xsq_pb  q      qb     nq1    avdd  sg13_hv_pmos w=2u   l=0.4u
xsq_na  q      sn     avss   avss  sg13_hv_nmos w=0.5u l=0.45u
xsq_nb  q      qb     avss   avss  sg13_hv_nmos w=0.5u l=0.45u

xsb_pa  nb1    sp     avdd   avdd  sg13_hv_pmos w=2u   l=0.4u
xsb_pb  qb     q      nb1    avdd  sg13_hv_pmos w=2u   l=0.4u
xsb_na  qb     sp     avss   avss  sg13_hv_nmos w=0.5u l=0.45u
xsb_nb  qb     q      avss   avss  sg13_hv_nmos w=0.5u l=0.45u

xout_p  decision_hv qb avdd  avdd  sg13_hv_pmos w=2u   l=0.4u
xout_n  decision_hv qb avss  avss  sg13_hv_nmos w=1u   l=0.45u
xdum_p  qd     q      avdd   avdd  sg13_hv_pmos w=2u   l=0.4u        ; matches the load on qb
xdum_n  qd     q      avss   avss  sg13_hv_nmos w=1u   l=0.45u

.ends latch
