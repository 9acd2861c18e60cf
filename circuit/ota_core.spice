* ---------------------------------------------------------------------------
* ota_core.spice  Telescopic cascode OTA with PMOS cascode loads
* ---------------------------------------------------------------------------

.subckt ota_core inp inn outp outn xp xn vbn_cas vbp_cas vbp_load vbn_tail avdd avss

* tail
xtail    tail vbn_tail avss avss sg13_hv_nmos w=80u  l=2u   ng=16  ; 160 uA at 2 uA/um, Vdsat 0.32 V at slow_hot

* input pair, inp drives xn so that outn falls
xin_p    xn   inp      tail avss sg13_hv_nmos w=90u  l=1.5u ng=8   ; 0.6 mV Vt sigma, gm 0.82 mS at 80 uA
xin_n    xp   inn      tail avss sg13_hv_nmos w=90u  l=1.5u ng=8

* NMOS cascodes
xncas_n  outn vbn_cas  xn   avss sg13_hv_nmos w=80u  l=1u   ng=8   ; Vdsat 0.22 V at fast_hot
xncas_p  outp vbn_cas  xp   avss sg13_hv_nmos w=80u  l=1u   ng=8

* PMOS cascodes
xpcas_n  outn vbp_cas  yn   avdd sg13_hv_pmos w=160u l=0.5u ng=16  ; Vdsat 0.14 V, keeps 2.15 V reachable
xpcas_p  outp vbp_cas  yp   avdd sg13_hv_pmos w=160u l=0.5u ng=16

* PMOS loads
xpload_n yn   vbp_load avdd avdd sg13_hv_pmos w=160u l=1.5u ng=16  ; Vdsat 0.19 V, long L against the 3 nm L mismatch
xpload_p yp   vbp_load avdd avdd sg13_hv_pmos w=160u l=1.5u ng=16

.ends ota_core
