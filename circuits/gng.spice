* ------------------------------------------------------------------------------
* gng.spice  Gaussian noise generator
* ------------------------------------------------------------------------------

.include gng_ota.spice
.include gng_bias.spice
.include gng_shifter.spice

* ------------------------------------------------------------------------------
* Gain stage
* ------------------------------------------------------------------------------

* Differential gain 1 + 2*R2/R1 = 75 before the loop-gain loss, common-mode
* gain 1. FBP and FBN are the feedback taps, kept apart from the OTA outputs so
* that a loop-gain testbench can open them.
.subckt gng_stage INP INN OUTP OUTN FBP FBN PBIAS ENB VDDH VSS
xap  INP xp OUTP PBIAS ENB VDDH VSS gng_ota
xan  INN xn OUTN PBIAS ENB VDDH VSS gng_ota

xr2p FBP xp VSS rhigh w=1u l=106u                       $ 157 kohm, light load on the output swing
xr2n FBN xn VSS rhigh w=1u l=106u
xr1  xp  xn VSS rhigh w=1u l=2.77u                      $ 4.26 kohm

* The lead capacitors cancel the pole of R2 with the OTA input capacitance,
* which otherwise costs the common-mode loop most of its phase margin.
xc2p FBP xp cap_cmim w=12u l=12u                        $ 0.22 pF, zero at 4.7 MHz
xc2n FBN xn cap_cmim w=12u l=12u
.ends gng_stage

* ------------------------------------------------------------------------------
* Signal chain
* ------------------------------------------------------------------------------

.subckt gng_chain OUTP OUTN O1P O1N F1P F1N O2P O2N F2P F2N PBIAS VCM1 VCM2 ENB VDDH VSS

* noise source
xrnp in1p VCM1 VSS rhigh w=0.5u l=308u                  $ 1 Mohm, 128 nV/rtHz at 25 C
xrnn in1n VCM1 VSS rhigh w=0.5u l=308u

xs1  in1p in1n O1P O1N F1P F1N PBIAS ENB VDDH VSS gng_stage

* coupling
xcdp O1P  in2p cap_cmim w=57.5u l=57.5u                 $ 5 pF
xcdn O1N  in2n cap_cmim w=57.5u l=57.5u
xrdp in2p VCM2 VSS rhigh w=0.5u l=3700u                 $ 12 Mohm, corner 2.7 kHz
xrdn in2n VCM2 VSS rhigh w=0.5u l=3700u

xs2  in2p in2n O2P O2N F2P F2N PBIAS ENB VDDH VSS gng_stage

* output isolation
xrop O2P  OUTP VSS rppd w=1u l=7.4u                     $ 2 kohm
xron O2N  OUTN VSS rppd w=1u l=7.4u

* wire load estimates
cw1  in1p VSS 10f
cw2  in1n VSS 10f
cw3  in2p VSS 10f
cw4  in2n VSS 10f
cw5  OUTP VSS 30f
cw6  OUTN VSS 30f

.ends gng_chain

* ------------------------------------------------------------------------------
* Top
* ------------------------------------------------------------------------------

.subckt gng OUTP OUTN GNG_EN VDDD VDDH VSS
xshift GNG_EN enh enb VDDD VDDH VSS gng_shifter
xbias  pbias vcm1 vcm2 enh enb VDDH VSS gng_bias
xchain OUTP OUTN o1p o1n o1p o1n o2p o2n o2p o2n pbias vcm1 vcm2 enb VDDH VSS gng_chain
.ends gng
