* ------------------------------------------------------------------------------
* gng_ota.spice  Two-stage Miller OTA of the noise generator
* ------------------------------------------------------------------------------

.subckt gng_ota INP INN OUT PBIAS ENB VDDH VSS

* input stage
xm5   tail PBIAS VDDH VDDH sg13_hv_pmos w=16u l=2u   ng=4   $ 4 reference units, 6 uA at typical
xm1   d1   INN   tail tail sg13_hv_pmos w=20u l=0.5u ng=2   $ near weak inversion; small gate keeps the feedback node light
xm2   d2   INP   tail tail sg13_hv_pmos w=20u l=0.5u ng=2   $ matches xm1
xm3   d1   d1    VSS  VSS  sg13_hv_nmos w=2u  l=1u   ng=1   $ short, so the mirror pole stays far above the 60 MHz crossover
xm4   d2   d1    VSS  VSS  sg13_hv_nmos w=2u  l=1u   ng=1   $ matches xm3

* output stage
xm6   OUT  d2    VSS  VSS  sg13_hv_nmos w=20u l=0.5u ng=4   $ 0.43 mS for the second pole, 0.15 V saturation for swing
xm7   OUT  PBIAS VDDH VDDH sg13_hv_pmos w=80u l=2u   ng=16  $ 20 reference units, 30 uA to slew the attenuator load

* Miller compensation
* gm1/Cc sets the closed-loop pole of a gain-of-70 stage near 1 MHz, and the
* constant-gm reference makes it track 1/(R*C).
xcc   zero OUT   cap_cmim w=7u l=7u                           $ 75 fF
xrz   d2   zero  VSS  rppd  w=1u l=30u                        $ 7.8 kohm, above 1/gm6 for a left-half-plane zero

* output held at VSS while disabled
xmoff OUT  ENB   VSS  VSS  sg13_hv_nmos w=1u  l=0.5u

* wire load estimates
cw1   d2   VSS   10f
cw2   OUT  VSS   20f

.ends gng_ota
