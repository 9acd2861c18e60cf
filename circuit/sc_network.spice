* ---------------------------------------------------------------------------
* sc_network.spice  Flip-around sampling network with its switches
* ---------------------------------------------------------------------------

.subckt sc_network inp inn vcm vcmi sump sumn outp outn
+ top sample sampleb ref refb flip flipb park parkb reset resetb avdd avss

* ---------------------------------------------------------------------------
* Capacitors
* ---------------------------------------------------------------------------

* inp is sampled on the sumn side and that Cf closes onto outp, because sumn
* is the inverting input for outp. This gives outp - outn = +2 (inp - inn).
* Top plates (PLUS) face the summing nodes.
* Each capacitor is two equal units, drawn AB over BA with a dummy ring. Two
* units of 18.2 um give 999.5 fF against 1000.3 fF for one of 25.77 um.
xcsn_1    sumn  csn   cap_cmim  w=18.2u l=18.2u                  ; Cs 1 pF in two units, 1.5 fF/um2 plus edge
xcsn_2    sumn  csn   cap_cmim  w=18.2u l=18.2u
xcfn_1    sumn  cfn   cap_cmim  w=18.2u l=18.2u                  ; Cf equal to Cs for a gain of two
xcfn_2    sumn  cfn   cap_cmim  w=18.2u l=18.2u
xcsp_1    sump  csp   cap_cmim  w=18.2u l=18.2u
xcsp_2    sump  csp   cap_cmim  w=18.2u l=18.2u
xcfp_1    sump  cfp   cap_cmim  w=18.2u l=18.2u
xcfp_2    sump  cfp   cap_cmim  w=18.2u l=18.2u

* ---------------------------------------------------------------------------
* Top plates to vcmi, opened first
* ---------------------------------------------------------------------------

* Keep the two vcmi switches small and equal, because calibration does not
* see their injection mismatch. The short between the summing nodes carries
* the differential sampling current, and its charge splits evenly into both
* sides, so it only moves the common mode.
xtopp     sump  top      vcmi  avss  sg13_hv_nmos w=0.5u l=0.45u        ; injection mismatch near 20 uV at 3 sigma (estimate)
xtopn     sumn  top      vcmi  avss  sg13_hv_nmos w=0.5u l=0.45u        ; matched to xtopp
xshort    sump  top      sumn  avss  sg13_hv_nmos w=2u l=0.45u          ; 2 kohm at slow_hot, sampling tau near 4 ns

* ---------------------------------------------------------------------------
* Sampling, bottom plates to the input
* ---------------------------------------------------------------------------

xscsn_n   csn   sample   inp   avss  sg13_hv_nmos w=8u l=0.45u ng=2     ; 370 ohm typical, 630 ohm slow_hot over 1.15 to 2.15 V
xscsn_p   csn   sampleb  inp   avdd  sg13_hv_pmos w=20u l=0.4u ng=4     ; carries the upper half of the range
xscfn_n   cfn   sample   inp   avss  sg13_hv_nmos w=8u l=0.45u ng=2
xscfn_p   cfn   sampleb  inp   avdd  sg13_hv_pmos w=20u l=0.4u ng=4
xscsp_n   csp   sample   inn   avss  sg13_hv_nmos w=8u l=0.45u ng=2
xscsp_p   csp   sampleb  inn   avdd  sg13_hv_pmos w=20u l=0.4u ng=4
xscfp_n   cfp   sample   inn   avss  sg13_hv_nmos w=8u l=0.45u ng=2
xscfp_p   cfp   sampleb  inn   avdd  sg13_hv_pmos w=20u l=0.4u ng=4

* ---------------------------------------------------------------------------
* Amplify, Cs to vcm and Cf to the crossed output
* ---------------------------------------------------------------------------

* These four switches sit inside the amplifier loop. With the 1 pF plates
* they put a pole above 500 MHz at slow_hot, far above beta fu.
xrcsn_n   csn   ref      vcm   avss  sg13_hv_nmos w=16u l=0.45u ng=4    ; 190 ohm typical, 310 ohm slow_hot
xrcsn_p   csn   refb     vcm   avdd  sg13_hv_pmos w=40u l=0.4u ng=8
xrcsp_n   csp   ref      vcm   avss  sg13_hv_nmos w=16u l=0.45u ng=4
xrcsp_p   csp   refb     vcm   avdd  sg13_hv_pmos w=40u l=0.4u ng=8
xfcfn_n   cfn   flip     outp  avss  sg13_hv_nmos w=16u l=0.45u ng=4    ; same size, output at 1.15 to 2.15 V
xfcfn_p   cfn   flipb    outp  avdd  sg13_hv_pmos w=40u l=0.4u ng=8
xfcfp_n   cfp   flip     outn  avss  sg13_hv_nmos w=16u l=0.45u ng=4
xfcfp_p   cfp   flipb    outn  avdd  sg13_hv_pmos w=40u l=0.4u ng=8

* ---------------------------------------------------------------------------
* Calibration, Cf bottom plates parked at vcm
* ---------------------------------------------------------------------------

xpcfn_n   cfn   park     vcm   avss  sg13_hv_nmos w=2u l=0.45u          ; static for the whole calibration
xpcfn_p   cfn   parkb    vcm   avdd  sg13_hv_pmos w=5u l=0.4u
xpcfp_n   cfp   park     vcm   avss  sg13_hv_nmos w=2u l=0.45u
xpcfp_p   cfp   parkb    vcm   avdd  sg13_hv_pmos w=5u l=0.4u

* ---------------------------------------------------------------------------
* Output reset
* ---------------------------------------------------------------------------

xreset_n  outp  reset    outn  avss  sg13_hv_nmos w=4u l=0.45u          ; 740 ohm typical, clears 2 V in a few ns
xreset_p  outp  resetb   outn  avdd  sg13_hv_pmos w=10u l=0.4u ng=2

.ends sc_network
