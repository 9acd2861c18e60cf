* ---------------------------------------------------------------------------
* cmfb.spice  Switched-capacitor CMFB onto the PMOS load gates
* ---------------------------------------------------------------------------

.subckt cmfb outp outn vcm vbp_ref vbp_load phi1 phi1b phi2 phi2b avdd avss

* ---------------------------------------------------------------------------
* Sensing capacitors
* ---------------------------------------------------------------------------

* The load gates hang about 1 pF on vbp_load, so the divider passes only a
* quarter to a third of the output CM in phi2. Top plates (PLUS) face vbp_load.
xccp_1   vbp_load  outp  cap_cmim w=5.72u l=5.72u                   ; Cc 100 fF, a tenth of the stage caps
xccp_2   vbp_load  outp  cap_cmim w=5.72u l=5.72u                   ; split in two units for the common-centroid array
xccn_1   vbp_load  outn  cap_cmim w=5.72u l=5.72u                   ; common-centroid unit
xccn_2   vbp_load  outn  cap_cmim w=5.72u l=5.72u                   ; common-centroid unit

* ---------------------------------------------------------------------------
* Refresh capacitors
* ---------------------------------------------------------------------------

* Charged to vcm - vbp_ref in phi1 and put across Cc in phi2, so vbp_load
* settles at vbp_ref + (output CM - vcm). Together they load each output
* with 200 fF in the amplify phase.
xcrp_1   topp      botp  cap_cmim w=5.72u l=5.72u                   ; Cr equal to Cc for a fast start-up
xcrp_2   topp      botp  cap_cmim w=5.72u l=5.72u                   ; split in two units for the common-centroid array
xcrn_1   topn      botn  cap_cmim w=5.72u l=5.72u                   ; common-centroid unit
xcrn_2   topn      botn  cap_cmim w=5.72u l=5.72u                   ; common-centroid unit

* ---------------------------------------------------------------------------
* phi1, refresh caps to the references
* ---------------------------------------------------------------------------

xs1bp_n  botp  phi1   vcm       avss  sg13_hv_nmos w=1u l=0.45u     ; 100 fF needs only a few kohm
xs1bp_p  botp  phi1b  vcm       avdd  sg13_hv_pmos w=2.5u l=0.4u
xs1bn_n  botn  phi1   vcm       avss  sg13_hv_nmos w=1u l=0.45u
xs1bn_p  botn  phi1b  vcm       avdd  sg13_hv_pmos w=2.5u l=0.4u
xs1tp_n  topp  phi1   vbp_ref   avss  sg13_hv_nmos w=1u l=0.45u     ; near 2.4 V, the PMOS conducts
xs1tp_p  topp  phi1b  vbp_ref   avdd  sg13_hv_pmos w=2.5u l=0.4u
xs1tn_n  topn  phi1   vbp_ref   avss  sg13_hv_nmos w=1u l=0.45u
xs1tn_p  topn  phi1b  vbp_ref   avdd  sg13_hv_pmos w=2.5u l=0.4u

* ---------------------------------------------------------------------------
* phi2, refresh caps across Cc
* ---------------------------------------------------------------------------

xs2bp_n  botp  phi2   outp      avss  sg13_hv_nmos w=1u l=0.45u
xs2bp_p  botp  phi2b  outp      avdd  sg13_hv_pmos w=2.5u l=0.4u
xs2bn_n  botn  phi2   outn      avss  sg13_hv_nmos w=1u l=0.45u
xs2bn_p  botn  phi2b  outn      avdd  sg13_hv_pmos w=2.5u l=0.4u
xs2tp_n  topp  phi2   vbp_load  avss  sg13_hv_nmos w=1u l=0.45u
xs2tp_p  topp  phi2b  vbp_load  avdd  sg13_hv_pmos w=2.5u l=0.4u
xs2tn_n  topn  phi2   vbp_load  avss  sg13_hv_nmos w=1u l=0.45u
xs2tn_p  topn  phi2b  vbp_load  avdd  sg13_hv_pmos w=2.5u l=0.4u

* ---------------------------------------------------------------------------
* Start-up clamp
* ---------------------------------------------------------------------------

* Diode-connected pair that holds vbp_load within one threshold of vbp_ref
* at power-up and gives the node a DC path for the operating point. It is
* off by many decades at the few tens of mV seen in operation.
xclamp_up  vbp_load  vbp_load  vbp_ref   avdd  sg13_hv_pmos w=1u l=1u   ; about 5 fF of gate on vbp_load
xclamp_dn  vbp_ref   vbp_ref   vbp_load  avdd  sg13_hv_pmos w=1u l=1u

.ends cmfb
