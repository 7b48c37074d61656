* ------------------------------------------------------------------------------
* gng_ota.spice  Miller OTAs of the noise generator
* ------------------------------------------------------------------------------

.subckt gng_ota INP INN OUT PBIAS ENB VDDH VSS

* input stage
xm5   tail PBIAS VDDH VDDH sg13_hv_pmos w=16u l=1u   ng=4   $ 4 reference units, 6 uA at typical
xm1   d1   INN   tail tail sg13_hv_pmos w=20u l=0.5u ng=2   $ near weak inversion; small gate keeps the feedback node light
xm2   d2   INP   tail tail sg13_hv_pmos w=20u l=0.5u ng=2   $ matches xm1
xm3   d1   d1    VSS  VSS  sg13_hv_nmos w=2u  l=1u   ng=1   $ short, so the mirror pole stays far above the 30 MHz crossover
xm4   d2   d1    VSS  VSS  sg13_hv_nmos w=2u  l=1u   ng=1   $ matches xm3

* output stage
* The class-A stage must source 4 sigma of its load noise current at every
* corner. slow_cold has the least bias against it, 51 uA for 10.2 uA rms.
xm6   OUT  d2    VSS  VSS  sg13_hv_nmos w=60u l=0.5u ng=12  $ wide for a low saturation voltage, 0.17 V at slow_hot
xm7   OUT  PBIAS VDDH VDDH sg13_hv_pmos w=160u l=1u  ng=40  $ 40 reference units, 60 uA at typical, for the held attenuator load

* Miller compensation
* gm1/Cc sets the closed-loop pole of a gain-of-81 stage near 600 kHz, and the
* constant-gm reference makes it track 1/(R*C).
xcc   zero OUT   cap_cmim w=9.2u l=9.2u                       $ 130 fF
xrz   d2   zero  VSS  rppd  w=1u l=30u                        $ 7.8 kohm, above 1/gm6 for a left-half-plane zero

* output held at VSS while disabled
xmoff OUT  ENB   VSS  VSS  sg13_hv_nmos w=1u  l=0.5u

* wire load estimates
cw1   d2   VSS   10f
cw2   OUT  VSS   20f

.ends gng_ota

* ------------------------------------------------------------------------------
* Servo amplifier
* ------------------------------------------------------------------------------

* Integrator of an offset servo. It drives only its integrating capacitor and a
* 10 Mohm divider, so one reference unit per stage is enough.
.subckt gng_servo_amp INP INN OUT PBIAS ENB VDDH VSS

* input stage
xm5   tail PBIAS VDDH VDDH sg13_hv_pmos w=4u  l=1u   $ 1 reference unit, 1.5 uA at typical
xm1   d1   INN   tail tail sg13_hv_pmos w=8u  l=1u   $ its offset reaches the stage outputs at unity
xm2   d2   INP   tail tail sg13_hv_pmos w=8u  l=1u   $ matches xm1
xm3   d1   d1    VSS  VSS  sg13_hv_nmos w=2u  l=2u
xm4   d2   d1    VSS  VSS  sg13_hv_nmos w=2u  l=2u   $ matches xm3

* output stage
xm6   OUT  d2    VSS  VSS  sg13_hv_nmos w=4u  l=2u   $ twice xm4 for twice its current
xm7   OUT  PBIAS VDDH VDDH sg13_hv_pmos w=4u  l=1u   $ 1 reference unit

* Miller compensation
xcc   zero OUT   cap_cmim w=25.8u l=25.8u            $ 1 pF, unity-gain crossover near 2 MHz
xrz   d2   zero  VSS  rhigh w=0.5u l=31u             $ 100 kohm, above 1/gm6 for a left-half-plane zero

* output held at VSS while disabled
xmoff OUT  ENB   VSS  VSS  sg13_hv_nmos w=1u  l=0.5u

* wire load estimates
cw1   d2   VSS   5f
cw2   OUT  VSS   10f

.ends gng_servo_amp
