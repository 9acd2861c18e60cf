* ---------------------------------------------------------------------------
* trim_dac.spice  Replica-referenced 8-bit offset trim current DAC
* ---------------------------------------------------------------------------

.subckt trim_dac vcm vbn_rep b7 b6 b5 b4 b3 b2 b1 b0 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0
+ round roundb xp xn avdd avss

* ---------------------------------------------------------------------------
* Reference divider
* ---------------------------------------------------------------------------

* 33 equal 20 kOhm segments from vcm draw 2.5 uA. The replica gates sit
* across one segment, 50 mV apart, at 1.20 V and 1.25 V.
xdiv01  vcm    top1   avss  rppd w=0.5u l=38.5u   ; 20 kOhm unit, matched segments set the ratio
xdiv02  top1   top2   avss  rppd w=0.5u l=38.5u
xdiv03  top2   top3   avss  rppd w=0.5u l=38.5u
xdiv04  top3   top4   avss  rppd w=0.5u l=38.5u
xdiv05  top4   top5   avss  rppd w=0.5u l=38.5u
xdiv06  top5   top6   avss  rppd w=0.5u l=38.5u
xdiv07  top6   top7   avss  rppd w=0.5u l=38.5u
xdiv08  top7   vhi    avss  rppd w=0.5u l=38.5u
xdiv09  vhi    vlo    avss  rppd w=0.5u l=38.5u
xdiv10  vlo    bot1   avss  rppd w=0.5u l=38.5u
xdiv11  bot1   bot2   avss  rppd w=0.5u l=38.5u
xdiv12  bot2   bot3   avss  rppd w=0.5u l=38.5u
xdiv13  bot3   bot4   avss  rppd w=0.5u l=38.5u
xdiv14  bot4   bot5   avss  rppd w=0.5u l=38.5u
xdiv15  bot5   bot6   avss  rppd w=0.5u l=38.5u
xdiv16  bot6   bot7   avss  rppd w=0.5u l=38.5u
xdiv17  bot7   bot8   avss  rppd w=0.5u l=38.5u
xdiv18  bot8   bot9   avss  rppd w=0.5u l=38.5u
xdiv19  bot9   bot10  avss  rppd w=0.5u l=38.5u
xdiv20  bot10  bot11  avss  rppd w=0.5u l=38.5u
xdiv21  bot11  bot12  avss  rppd w=0.5u l=38.5u
xdiv22  bot12  bot13  avss  rppd w=0.5u l=38.5u
xdiv23  bot13  bot14  avss  rppd w=0.5u l=38.5u
xdiv24  bot14  bot15  avss  rppd w=0.5u l=38.5u
xdiv25  bot15  bot16  avss  rppd w=0.5u l=38.5u
xdiv26  bot16  bot17  avss  rppd w=0.5u l=38.5u
xdiv27  bot17  bot18  avss  rppd w=0.5u l=38.5u
xdiv28  bot18  bot19  avss  rppd w=0.5u l=38.5u
xdiv29  bot19  bot20  avss  rppd w=0.5u l=38.5u
xdiv30  bot20  bot21  avss  rppd w=0.5u l=38.5u
xdiv31  bot21  bot22  avss  rppd w=0.5u l=38.5u
xdiv32  bot22  bot23  avss  rppd w=0.5u l=38.5u
xdiv33  bot23  avss   avss  rppd w=0.5u l=38.5u

* ---------------------------------------------------------------------------
* Replica pair and reference diode
* ---------------------------------------------------------------------------

* The pair's drain difference I1 - I2 = gm_rep x 50 mV is the only current
* that xref can carry, so vbp follows gm of the OTA pair.
xrtail  rtail  vbn_rep avss  avss sg13_hv_nmos w=16u   l=2u   ng=4   ; fifth of the OTA tail, 32 uA
xrep_p  vbp    vhi     rtail avss sg13_hv_nmos w=18u   l=1.5u ng=2   ; fifth of the input pair, same density
xrep_n  mir    vlo     rtail avss sg13_hv_nmos w=18u   l=1.5u ng=2
xmir_d  mir    mir     avdd  avdd sg13_hv_pmos w=16u   l=5u   ng=4   ; returns I2 to vbp, 0.4% pair sigma
xmir_o  vbp    mir     avdd  avdd sg13_hv_pmos w=16u   l=5u   ng=4
xref    vbp    vbp     avdd  avdd sg13_hv_pmos w=29.6u l=10u  ng=74  ; unit finger width, 74 fingers set 2 Iu/gm1 = 70 uV

* ---------------------------------------------------------------------------
* Binary units
* ---------------------------------------------------------------------------

* Every unit is 0.4/40 um as four 10 um devices in series, 0.63% current
* sigma at 29 nA. Bit k is one stack of 2^k fingers. b high steers the bit
* into xn, under outn, so (outp - outn) moves down.
xu7_1   u7a    vbp     avdd  avdd sg13_hv_pmos w=51.2u l=10u  ng=128 ; 128 units
xu7_2   u7b    vbp     u7a   avdd sg13_hv_pmos w=51.2u l=10u  ng=128
xu7_3   u7c    vbp     u7b   avdd sg13_hv_pmos w=51.2u l=10u  ng=128
xu7_4   u7     vbp     u7c   avdd sg13_hv_pmos w=51.2u l=10u  ng=128
xsw7_n  xn     bb7     u7    avdd sg13_hv_pmos w=2u    l=0.5u        ; 3.7 uA steering switch
xsw7_p  xp     b7      u7    avdd sg13_hv_pmos w=2u    l=0.5u

xu6_1   u6a    vbp     avdd  avdd sg13_hv_pmos w=25.6u l=10u  ng=64  ; 64 units
xu6_2   u6b    vbp     u6a   avdd sg13_hv_pmos w=25.6u l=10u  ng=64
xu6_3   u6c    vbp     u6b   avdd sg13_hv_pmos w=25.6u l=10u  ng=64
xu6_4   u6     vbp     u6c   avdd sg13_hv_pmos w=25.6u l=10u  ng=64
xsw6_n  xn     bb6     u6    avdd sg13_hv_pmos w=1u    l=0.5u
xsw6_p  xp     b6      u6    avdd sg13_hv_pmos w=1u    l=0.5u

xu5_1   u5a    vbp     avdd  avdd sg13_hv_pmos w=12.8u l=10u  ng=32  ; 32 units
xu5_2   u5b    vbp     u5a   avdd sg13_hv_pmos w=12.8u l=10u  ng=32
xu5_3   u5c    vbp     u5b   avdd sg13_hv_pmos w=12.8u l=10u  ng=32
xu5_4   u5     vbp     u5c   avdd sg13_hv_pmos w=12.8u l=10u  ng=32
xsw5_n  xn     bb5     u5    avdd sg13_hv_pmos w=1u    l=0.5u
xsw5_p  xp     b5      u5    avdd sg13_hv_pmos w=1u    l=0.5u

xu4_1   u4a    vbp     avdd  avdd sg13_hv_pmos w=6.4u  l=10u  ng=16  ; 16 units
xu4_2   u4b    vbp     u4a   avdd sg13_hv_pmos w=6.4u  l=10u  ng=16
xu4_3   u4c    vbp     u4b   avdd sg13_hv_pmos w=6.4u  l=10u  ng=16
xu4_4   u4     vbp     u4c   avdd sg13_hv_pmos w=6.4u  l=10u  ng=16
xsw4_n  xn     bb4     u4    avdd sg13_hv_pmos w=1u    l=0.5u
xsw4_p  xp     b4      u4    avdd sg13_hv_pmos w=1u    l=0.5u

xu3_1   u3a    vbp     avdd  avdd sg13_hv_pmos w=3.2u  l=10u  ng=8   ; 8 units
xu3_2   u3b    vbp     u3a   avdd sg13_hv_pmos w=3.2u  l=10u  ng=8
xu3_3   u3c    vbp     u3b   avdd sg13_hv_pmos w=3.2u  l=10u  ng=8
xu3_4   u3     vbp     u3c   avdd sg13_hv_pmos w=3.2u  l=10u  ng=8
xsw3_n  xn     bb3     u3    avdd sg13_hv_pmos w=1u    l=0.5u
xsw3_p  xp     b3      u3    avdd sg13_hv_pmos w=1u    l=0.5u

xu2_1   u2a    vbp     avdd  avdd sg13_hv_pmos w=1.6u  l=10u  ng=4   ; 4 units
xu2_2   u2b    vbp     u2a   avdd sg13_hv_pmos w=1.6u  l=10u  ng=4
xu2_3   u2c    vbp     u2b   avdd sg13_hv_pmos w=1.6u  l=10u  ng=4
xu2_4   u2     vbp     u2c   avdd sg13_hv_pmos w=1.6u  l=10u  ng=4
xsw2_n  xn     bb2     u2    avdd sg13_hv_pmos w=1u    l=0.5u
xsw2_p  xp     b2      u2    avdd sg13_hv_pmos w=1u    l=0.5u

xu1_1   u1a    vbp     avdd  avdd sg13_hv_pmos w=0.8u  l=10u  ng=2   ; 2 units
xu1_2   u1b    vbp     u1a   avdd sg13_hv_pmos w=0.8u  l=10u  ng=2
xu1_3   u1c    vbp     u1b   avdd sg13_hv_pmos w=0.8u  l=10u  ng=2
xu1_4   u1     vbp     u1c   avdd sg13_hv_pmos w=0.8u  l=10u  ng=2
xsw1_n  xn     bb1     u1    avdd sg13_hv_pmos w=1u    l=0.5u
xsw1_p  xp     b1      u1    avdd sg13_hv_pmos w=1u    l=0.5u

xu0_1   u0a    vbp     avdd  avdd sg13_hv_pmos w=0.4u  l=10u         ; 1 unit
xu0_2   u0b    vbp     u0a   avdd sg13_hv_pmos w=0.4u  l=10u
xu0_3   u0c    vbp     u0b   avdd sg13_hv_pmos w=0.4u  l=10u
xu0_4   u0     vbp     u0c   avdd sg13_hv_pmos w=0.4u  l=10u
xsw0_n  xn     bb0     u0    avdd sg13_hv_pmos w=1u    l=0.5u
xsw0_p  xp     b0      u0    avdd sg13_hv_pmos w=1u    l=0.5u

* ---------------------------------------------------------------------------
* Rounding cell
* ---------------------------------------------------------------------------

* Half a unit from eight 10 um devices in series. round high steers it into
* xp, under outp, so (outp - outn) moves up by half an LSB.
xur_1   ura    vbp     avdd  avdd sg13_hv_pmos w=0.4u  l=10u         ; twice the unit length, Iu/2
xur_2   urb    vbp     ura   avdd sg13_hv_pmos w=0.4u  l=10u
xur_3   urc    vbp     urb   avdd sg13_hv_pmos w=0.4u  l=10u
xur_4   urd    vbp     urc   avdd sg13_hv_pmos w=0.4u  l=10u
xur_5   ure    vbp     urd   avdd sg13_hv_pmos w=0.4u  l=10u
xur_6   urf    vbp     ure   avdd sg13_hv_pmos w=0.4u  l=10u
xur_7   urg    vbp     urf   avdd sg13_hv_pmos w=0.4u  l=10u
xur_8   ur     vbp     urg   avdd sg13_hv_pmos w=0.4u  l=10u
xswr_p  xp     roundb  ur    avdd sg13_hv_pmos w=1u    l=0.5u
xswr_n  xn     round   ur    avdd sg13_hv_pmos w=1u    l=0.5u

.ends trim_dac
