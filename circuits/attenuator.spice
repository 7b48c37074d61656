* ------------------------------------------------------------------------------
* attenuator.spice  Capacitive attenuator for the noise stimulus
* ------------------------------------------------------------------------------

.include switches.spice

.subckt attenuator INP INN OUTP OUTN
+ ATT11 ATT10 ATT9 ATT8 ATT7 ATT6 ATT5 ATT4 ATT3 ATT2 ATT1 ATT0
+ CAL_SEL SAMPLE VCM VDDA VSS

* ------------------------------------------------------------------------------
* Selection
* ------------------------------------------------------------------------------

XR11 ATT11   SEL11_N VDDA VSS receiver
XI11 SEL11_N SEL11   VDDA VSS inverter
XR10 ATT10   SEL10_N VDDA VSS receiver
XI10 SEL10_N SEL10   VDDA VSS inverter
XR9  ATT9    SEL9_N  VDDA VSS receiver
XI9  SEL9_N  SEL9    VDDA VSS inverter
XR8  ATT8    SEL8_N  VDDA VSS receiver
XI8  SEL8_N  SEL8    VDDA VSS inverter
XR7  ATT7    SEL7_N  VDDA VSS receiver
XI7  SEL7_N  SEL7    VDDA VSS inverter
XR6  ATT6    SEL6_N  VDDA VSS receiver
XI6  SEL6_N  SEL6    VDDA VSS inverter
XR5  ATT5    SEL5_N  VDDA VSS receiver
XI5  SEL5_N  SEL5    VDDA VSS inverter
XR4  ATT4    SEL4_N  VDDA VSS receiver
XI4  SEL4_N  SEL4    VDDA VSS inverter
XR3  ATT3    SEL3_N  VDDA VSS receiver
XI3  SEL3_N  SEL3    VDDA VSS inverter
XR2  ATT2    SEL2_N  VDDA VSS receiver
XI2  SEL2_N  SEL2    VDDA VSS inverter
XR1  ATT1    SEL1_N  VDDA VSS receiver
XI1  SEL1_N  SEL1    VDDA VSS inverter
XR0  ATT0    SEL0_N  VDDA VSS receiver
XI0  SEL0_N  SEL0    VDDA VSS inverter

* ------------------------------------------------------------------------------
* Dummy load timing
* ------------------------------------------------------------------------------

* CAL_GATE is SAMPLE and CAL_SEL. The dummy leaves OUT at once when it rises
* and returns only after the long chain, well after the calibration gates of
* the sampler have opened, so that the two loads never share charge on OUT.
* Its free plate is reset to VCM in between.
XRS  SAMPLE   SAMPLE_N VDDA VSS receiver
XRC  CAL_SEL  CAL_N    VDDA VSS receiver
XNG  SAMPLE_N CAL_N CAL_GATE VDDA VSS nor2

XD1  CAL_GATE D1     VDDA VSS delay_slow
XD2  D1       SHORT  VDDA VSS delay_slow
XD3  SHORT    D3     VDDA VSS delay_slow
XD4  D3       D4     VDDA VSS delay_slow
XD5  D4       D5     VDDA VSS delay_slow
XD6  D5       LONG   VDDA VSS delay_slow  $ 0.6 ns after the calibration gates at fast_cold

XND  CAL_GATE LONG  DUMMY_EN  VDDA VSS nor2
XID  DUMMY_EN DUMMY_ENB       VDDA VSS inverter
XNR  CAL_GATE SHORT RESET_ENB VDDA VSS nand2
XIR  RESET_ENB RESET_EN       VDDA VSS inverter

* ------------------------------------------------------------------------------
* Capacitors, ratio 1.7
* ------------------------------------------------------------------------------

XCP11 SWP11 INP cap_cmim w=61.830u     l=61.830u    $ 5.74 pF
XCP10 SWP10 INP cap_cmim w=47.405u     l=47.405u    $ 3.38 pF
XCP9  SWP9  INP cap_cmim w=36.330u     l=36.330u    $ 1.99 pF
XCP8  SWP8  INP cap_cmim w=27.855u     l=27.855u    $ 1.17 pF
XCP7  SWP7  INP cap_cmim w=21.340u     l=21.340u    $ 687 fF
XCP6  SWP6  INP cap_cmim w=16.350u     l=16.350u    $ 404 fF
XCP5  SWP5  INP cap_cmim w=12.515u     l=12.515u    $ 237 fF
XCP4  SWP4  INP cap_cmim w=9.580u      l=9.580u     $ 139 fF
XCP3  SWP3  INP cap_cmim w=7.325u      l=7.325u     $ 82 fF
XCP2  SWP2  INP cap_cmim w=5.605u      l=5.605u     $ 48 fF
XCP1  SWP1  INP cap_cmim w=4.280u      l=4.280u     $ 28 fF
XCP0  SWP0  INP cap_cmim w=3.265u      l=3.265u     $ 16.5 fF

XCN11 SWN11 INN cap_cmim w=61.830u     l=61.830u    $ 5.74 pF
XCN10 SWN10 INN cap_cmim w=47.405u     l=47.405u    $ 3.38 pF
XCN9  SWN9  INN cap_cmim w=36.330u     l=36.330u    $ 1.99 pF
XCN8  SWN8  INN cap_cmim w=27.855u     l=27.855u    $ 1.17 pF
XCN7  SWN7  INN cap_cmim w=21.340u     l=21.340u    $ 687 fF
XCN6  SWN6  INN cap_cmim w=16.350u     l=16.350u    $ 404 fF
XCN5  SWN5  INN cap_cmim w=12.515u     l=12.515u    $ 237 fF
XCN4  SWN4  INN cap_cmim w=9.580u      l=9.580u     $ 139 fF
XCN3  SWN3  INN cap_cmim w=7.325u      l=7.325u     $ 82 fF
XCN2  SWN2  INN cap_cmim w=5.605u      l=5.605u     $ 48 fF
XCN1  SWN1  INN cap_cmim w=4.280u      l=4.280u     $ 28 fF
XCN0  SWN0  INN cap_cmim w=3.265u      l=3.265u     $ 16.5 fF

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* Widths scale with the capacitor down to the minimum width. 20 um for 5.74 pF
* gives 0.85 kohm and 4.9 ns at worst over 0 to VDDA at slow_cold.
XTP11 SWP11 OUTP SEL11 SEL11_N VDDA VSS tgate wn=20u     wp=26.668u ngn=4 ngp=4
XTP10 SWP10 OUTP SEL10 SEL10_N VDDA VSS tgate wn=11.766u wp=15.688u ngn=4 ngp=4
XTP9  SWP9  OUTP SEL9  SEL9_N  VDDA VSS tgate wn=6.92u   wp=9.228u  ngn=2 ngp=2
XTP8  SWP8  OUTP SEL8  SEL8_N  VDDA VSS tgate wn=4.07u   wp=5.428u  ngn=1 ngp=1
XTP7  SWP7  OUTP SEL7  SEL7_N  VDDA VSS tgate wn=2.396u  wp=3.192u  ngn=1 ngp=1
XTP6  SWP6  OUTP SEL6  SEL6_N  VDDA VSS tgate wn=1.408u  wp=1.878u  ngn=1 ngp=1
XTP5  SWP5  OUTP SEL5  SEL5_N  VDDA VSS tgate wn=0.828u  wp=1.104u  ngn=1 ngp=1
XTP4  SWP4  OUTP SEL4  SEL4_N  VDDA VSS tgate wn=0.488u  wp=0.65u   ngn=1 ngp=1
XTP3  SWP3  OUTP SEL3  SEL3_N  VDDA VSS tgate wn=0.3u    wp=0.4u    ngn=1 ngp=1
XTP2  SWP2  OUTP SEL2  SEL2_N  VDDA VSS tgate wn=0.3u    wp=0.4u    ngn=1 ngp=1
XTP1  SWP1  OUTP SEL1  SEL1_N  VDDA VSS tgate wn=0.3u    wp=0.4u    ngn=1 ngp=1
XTP0  SWP0  OUTP SEL0  SEL0_N  VDDA VSS tgate wn=0.3u    wp=0.4u    ngn=1 ngp=1

XTN11 SWN11 OUTN SEL11 SEL11_N VDDA VSS tgate wn=20u     wp=26.668u ngn=4 ngp=4
XTN10 SWN10 OUTN SEL10 SEL10_N VDDA VSS tgate wn=11.766u wp=15.688u ngn=4 ngp=4
XTN9  SWN9  OUTN SEL9  SEL9_N  VDDA VSS tgate wn=6.92u   wp=9.228u  ngn=2 ngp=2
XTN8  SWN8  OUTN SEL8  SEL8_N  VDDA VSS tgate wn=4.07u   wp=5.428u  ngn=1 ngp=1
XTN7  SWN7  OUTN SEL7  SEL7_N  VDDA VSS tgate wn=2.396u  wp=3.192u  ngn=1 ngp=1
XTN6  SWN6  OUTN SEL6  SEL6_N  VDDA VSS tgate wn=1.408u  wp=1.878u  ngn=1 ngp=1
XTN5  SWN5  OUTN SEL5  SEL5_N  VDDA VSS tgate wn=0.828u  wp=1.104u  ngn=1 ngp=1
XTN4  SWN4  OUTN SEL4  SEL4_N  VDDA VSS tgate wn=0.488u  wp=0.65u   ngn=1 ngp=1
XTN3  SWN3  OUTN SEL3  SEL3_N  VDDA VSS tgate wn=0.3u    wp=0.4u    ngn=1 ngp=1
XTN2  SWN2  OUTN SEL2  SEL2_N  VDDA VSS tgate wn=0.3u    wp=0.4u    ngn=1 ngp=1
XTN1  SWN1  OUTN SEL1  SEL1_N  VDDA VSS tgate wn=0.3u    wp=0.4u    ngn=1 ngp=1
XTN0  SWN0  OUTN SEL0  SEL0_N  VDDA VSS tgate wn=0.3u    wp=0.4u    ngn=1 ngp=1

* An unselected switch node is held at VCM, not VSS. The long-channel NMOS
* leaks about 25 nA/um at 125 C with VGS = 0, and with the node at VSS every
* off gate drew that current from OUT, which its 1 Mohm bias cannot hold. At
* VCM the off gate sees only the swing of OUT, which leaks both ways alike.
* The hold is firm, W/L = 2 with 0.6 V of gate drive, so that an unselected
* capacitor loads the generator and its switch node stays near VCM. A hold of
* about 1 Mohm let the node follow the generator above some tens of kHz and
* leave the rails beyond 0.5 V a side, where its off gate conducted and the
* gain grew by up to 23% (att_swing). The generator's output stage is sized
* for this load.
XGP11 SWP11 SEL11_N VCM VSS sg13_lv_nmos w=2u l=1u   $ firm: the node stays within 0.12 V of VCM at 0.75 V a side (att_swing)
XGP10 SWP10 SEL10_N VCM VSS sg13_lv_nmos w=2u l=1u
XGP9  SWP9  SEL9_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGP8  SWP8  SEL8_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGP7  SWP7  SEL7_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGP6  SWP6  SEL6_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGP5  SWP5  SEL5_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGP4  SWP4  SEL4_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGP3  SWP3  SEL3_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGP2  SWP2  SEL2_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGP1  SWP1  SEL1_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGP0  SWP0  SEL0_N  VCM VSS sg13_lv_nmos w=2u l=1u

XGN11 SWN11 SEL11_N VCM VSS sg13_lv_nmos w=2u l=1u
XGN10 SWN10 SEL10_N VCM VSS sg13_lv_nmos w=2u l=1u
XGN9  SWN9  SEL9_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGN8  SWN8  SEL8_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGN7  SWN7  SEL7_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGN6  SWN6  SEL6_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGN5  SWN5  SEL5_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGN4  SWN4  SEL4_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGN3  SWN3  SEL3_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGN2  SWN2  SEL2_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGN1  SWN1  SEL1_N  VCM VSS sg13_lv_nmos w=2u l=1u
XGN0  SWN0  SEL0_N  VCM VSS sg13_lv_nmos w=2u l=1u

* ------------------------------------------------------------------------------
* Output bias, 1 Mohm
* ------------------------------------------------------------------------------

XBP OUTP VCM VSS rhigh w=0.5u l=30.2u b=9  $ 1.0 Mohm at typical, ten folds
XBN OUTN VCM VSS rhigh w=0.5u l=30.2u b=9

* ------------------------------------------------------------------------------
* Dummy load
* ------------------------------------------------------------------------------

* The capacitor matches the DAC with its switches and wiring as seen from OUT,
* within 1 fF at typical in an AC comparison of the two loads.
XDP  DUMP VSS      cap_cmim w=41.045u l=41.045u                              $ 2.54 pF
XDN  DUMN VSS      cap_cmim w=41.045u l=41.045u
XTDP DUMP OUTP     DUMMY_EN DUMMY_ENB VDDA VSS tgate wn=2u wp=2.667u            $ 21 ns at worst
XTDN DUMN OUTN     DUMMY_EN DUMMY_ENB VDDA VSS tgate wn=2u wp=2.667u
XTRP DUMP VCM      RESET_EN RESET_ENB VDDA VSS tgate wn=4u wp=5.333u ngn=2 ngp=2 $ 11 ns, 10 time constants a reset
XTRN DUMN VCM      RESET_EN RESET_ENB VDDA VSS tgate wn=4u wp=5.333u ngn=2 ngp=2

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
Cw_inp  INP  VSS 30f
Cw_inn  INN  VSS 30f
.ends attenuator
