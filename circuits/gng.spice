* ------------------------------------------------------------------------------
* gng.spice  Gaussian noise generator
* ------------------------------------------------------------------------------

.include gng_ota.spice
.include gng_bias.spice
.include gng_shifter.spice

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------

* Differential gain 1 + 2*R2/R1 = 81, common-mode gain 1. FBP and FBN are the
* feedback taps, kept apart from the OTA outputs so that a loop-gain testbench
* can open them.
* R2 and R1 are built of one rhigh unit, 4 in series for R2 and 10 in parallel
* for R1, so that the gain is a ratio of like units over mismatch, temperature
* and sheet corners. The rise of the output noise with temperature is taken out
* in the bias reference instead, whose resistor sets the bandwidth of every OTA.
.subckt gng_stage INP INN OUTP OUTN FBP FBN PBIAS ENB VDDH VSS
xap  INP xp OUTP PBIAS ENB VDDH VSS gng_ota
xan  INN xn OUTN PBIAS ENB VDDH VSS gng_ota

xr2p FBP xp VSS gng_r2                                  $ 158 kohm, light load on the output swing
xr2n FBN xn VSS gng_r2
xr1  xp  xn VSS gng_r1                                  $ 3.95 kohm

* The lead capacitors cancel the pole of R2 with the OTA input capacitance,
* which otherwise costs the common-mode loop most of its phase margin.
xc2p FBP xp cap_cmim w=12u l=12u                        $ 0.22 pF, zero at 4.7 MHz
xc2n FBN xn cap_cmim w=12u l=12u
.ends gng_stage

* ------------------------------------------------------------------------------
* Gain resistors
* ------------------------------------------------------------------------------

* Each unit is its own instance, because copies made with m= share one
* mismatch draw. The unit is short so that R1, ten units side by side, holds
* little capacitance to the substrate at the OTA inputs, where it loads the
* common-mode loop.
.subckt gng_r2 A B VSS
xu1  A  m1 VSS rhigh w=1u l=26.5u                       $ 39.5 kohm unit
xu2  m1 m2 VSS rhigh w=1u l=26.5u
xu3  m2 m3 VSS rhigh w=1u l=26.5u
xu4  m3 B  VSS rhigh w=1u l=26.5u
.ends gng_r2

.subckt gng_r1 A B VSS
xu1  A B VSS rhigh w=1u l=26.5u
xu2  A B VSS rhigh w=1u l=26.5u
xu3  A B VSS rhigh w=1u l=26.5u
xu4  A B VSS rhigh w=1u l=26.5u
xu5  A B VSS rhigh w=1u l=26.5u
xu6  A B VSS rhigh w=1u l=26.5u
xu7  A B VSS rhigh w=1u l=26.5u
xu8  A B VSS rhigh w=1u l=26.5u
xu9  A B VSS rhigh w=1u l=26.5u
xu10 A B VSS rhigh w=1u l=26.5u
.ends gng_r1

* ------------------------------------------------------------------------------
* Offset servo
* ------------------------------------------------------------------------------

* Integrates OUTP - OUTN and returns it to the stage input through a divider of
* 1/33, so that no OTA offset is amplified to a stage output. The outputs are
* balanced within the offset of the servo amplifier, while VS sits 33 times the
* input offset of the stage away from mid-rail.
* Both amplifier inputs see the same network, so that the two sag alike under
* gmin stepping. With the plus input on a 1 Mohm tap of the output common mode,
* the operating point failed to converge at slow_cold.
* VSF is the far side of the integrating capacitor, kept apart from the
* amplifier output VS so that a loop-gain testbench can open the local loop.
.subckt gng_servo OUTP OUTN VS VSF PBIAS ENB VDDH VSS

* integrator
xrip  OUTP sum  VSS rhigh w=0.5u l=7700u                    $ 25 Mohm, with 10 pF unity loop gain at 1.4 kHz typical
xci1  sum  VSF  cap_cmim w=57.5u l=57.5u                    $ 5 pF, two make 10 pF
xci2  sum  VSF  cap_cmim w=57.5u l=57.5u

* reference, a copy of the integrator input
xrin  OUTN ref  VSS rhigh w=0.5u l=7700u
xcr1  ref  VSS  cap_cmim w=57.5u l=57.5u
xcr2  ref  VSS  cap_cmim w=57.5u l=57.5u

xamp  ref  sum  VS PBIAS ENB VDDH VSS gng_servo_amp

* wire load estimates
cw1   sum  VSS  10f
cw2   ref  VSS  10f
cw3   VSF  VSS  20f
.ends gng_servo

* ------------------------------------------------------------------------------
* Signal chain
* ------------------------------------------------------------------------------

* Every load of a stage output hangs on its feedback tap (F1P, F2P), so that a
* testbench sees the whole load current there. S1 and S2 are the servo
* amplifier outputs, S1F and S2F the far sides of their integrating capacitors
* and S1T and S2T the tops of their dividers, all kept apart so that a
* loop-gain testbench can open each servo loop.
.subckt gng_chain OUTP OUTN O1P O1N F1P F1N O2P O2N F2P F2N
+ S1 S1F S1T S2 S2F S2T PBIAS VCM1 VCM2 ENB VDDH VSS

* noise source
* Each side is 1.11 Mohm together with the 0.29 Mohm Thevenin resistance of its
* servo divider, whose noise is part of the source.
xrnp  in1p m1p  VSS rhigh w=0.5u l=253u                     $ 0.82 Mohm, 136 nV/rtHz with the divider at 25 C
xrnn  in1n m1n  VSS rhigh w=0.5u l=253u

* stage-1 servo divider, n side a copy tied to VCM1
xrap1 S1T  m1p  VSS rhigh w=0.5u l=2985u                    $ 9.7 Mohm, keeps the current into VCM1 below 0.1 uA
xrbp1 m1p  VCM1 VSS rhigh w=0.5u l=92u                      $ 0.3 Mohm, ratio 1/33 for about 30 mV of range
xran1 VCM1 m1n  VSS rhigh w=0.5u l=2985u
xrbn1 m1n  VCM1 VSS rhigh w=0.5u l=92u

xs1   in1p in1n O1P O1N F1P F1N PBIAS ENB VDDH VSS gng_stage
xsv1  F1P  F1N  S1   S1F  PBIAS ENB VDDH VSS gng_servo

* low-pass between the stages
* A third pole near 700 kHz, with the two stage poles, cuts the noise above the
* band so that 3.5 sigma of the total fits the stage-2 swing at VDDH = 3.0 V.
xrlp  F1P  x1p  VSS rppd w=1u l=385u                        $ 99 kohm, rppd for a flat temperature coefficient
xrln  F1N  x1n  VSS rppd w=1u l=385u
xclp  x1p  VSS  cap_cmim w=39u l=39u                        $ 2.3 pF, pole at 700 kHz
xcln  x1n  VSS  cap_cmim w=39u l=39u

* coupling
* OUT is high-passed near 10 kHz by its bias, so noise below a few tens of kHz
* spends stage-2 swing without reaching the samples. The coupling corner is
* therefore 32 kHz.
xcdp  x1p  in2p cap_cmim w=57.5u l=57.5u                    $ 5 pF
xcdn  x1n  in2n cap_cmim w=57.5u l=57.5u
xrdp  in2p m2p  VSS rhigh w=0.5u l=216u                     $ 0.7 Mohm, corner 32 kHz with the divider
xrdn  in2n m2n  VSS rhigh w=0.5u l=216u

* stage-2 servo divider, as in stage 1
xrap2 S2T  m2p  VSS rhigh w=0.5u l=2985u
xrbp2 m2p  VCM2 VSS rhigh w=0.5u l=92u
xran2 VCM2 m2n  VSS rhigh w=0.5u l=2985u
xrbn2 m2n  VCM2 VSS rhigh w=0.5u l=92u

xs2   in2p in2n O2P O2N F2P F2N PBIAS ENB VDDH VSS gng_stage
xsv2  F2P  F2N  S2   S2F  PBIAS ENB VDDH VSS gng_servo

* output isolation
xrop  F2P  OUTP VSS rppd w=1u l=7.4u                        $ 2 kohm
xron  F2N  OUTN VSS rppd w=1u l=7.4u

* wire load estimates
cw1   in1p VSS 10f
cw2   in1n VSS 10f
cw3   in2p VSS 10f
cw4   in2n VSS 10f
cw5   OUTP VSS 30f
cw6   OUTN VSS 30f

.ends gng_chain

* ------------------------------------------------------------------------------
* Top
* ------------------------------------------------------------------------------

.subckt gng OUTP OUTN GNG_EN VDDD VDDH VSS
xshift GNG_EN enh enb VDDD VDDH VSS gng_shifter
xbias  pbias vcm1 vcm2 enh enb VDDH VSS gng_bias
xchain OUTP OUTN o1p o1n o1p o1n o2p o2n o2p o2n s1 s1 s1 s2 s2 s2 pbias vcm1 vcm2 enb
+ VDDH VSS gng_chain
.ends gng
