* ------------------------------------------------------------------------------
* gng_bias.spice  Self-biased reference and mid-rails of the noise generator
* ------------------------------------------------------------------------------

.subckt gng_bias PBIAS VCM1 VCM2 ENH ENB VDDH VSS

* beta multiplier
* The gm of every OTA, and so the generator's bandwidth, follows 1/R of xrs
* and xrst. Half of R is rsil, whose rise with temperature narrows the band at
* 125 C, where the swing is short, and widens it at -40 C, where the reach is.
xmp1   PBIAS PBIAS VDDH VDDH sg13_hv_pmos w=4u   l=1u ng=1  $ reference unit of every PMOS source, 1 um long to keep PBIAS light for start-up
xmp2   nb    PBIAS VDDH VDDH sg13_hv_pmos w=4u   l=1u ng=1  $ matches xmp1
xmn1   nb    nb    VSS  VSS  sg13_hv_nmos w=4u   l=2u ng=1
xmn2   PBIAS nb    ns   VSS  sg13_hv_nmos w=32u  l=2u ng=8  $ ratio 8 to xmn1
xrs    ns    nt    VSS  rppd  w=1u   l=129u               $ 33 kohm, +170 ppm/K
xrst   nt    VSS   VSS  rsil  w=0.5u l=2478u              $ 33 kohm, +3100 ppm/K, 1.5 uA at typical with xrs

* start-up
* The pull-up is gated by VCM2 rather than a rail, so that it draws only about
* 0.4 uA once the reference runs and xmsd holds st low.
xmse   su    ENB   VDDH VDDH sg13_hv_pmos w=1u   l=0.5u
xmsu   st    VCM2  su   VDDH sg13_hv_pmos w=0.5u l=20u
xmsd   st    nb    VSS  VSS  sg13_hv_nmos w=8u   l=1u       $ holds st near VSS at the running bias
xmst   PBIAS st    nb   VSS  sg13_hv_nmos w=1u   l=1u

* power-down
xmpoff PBIAS ENH   VDDH VDDH sg13_hv_pmos w=1u   l=0.5u
xmnoff nb    ENB   VSS  VSS  sg13_hv_nmos w=1u   l=0.5u
xmsoff st    ENB   VSS  VSS  sg13_hv_nmos w=1u   l=0.5u

* mid-rail dividers
* Stage 1 and stage 2 take their mid-rail from separate dividers. A shared node
* lets the common mode of stage 1 return to its own inputs through the coupling
* network, which cancels most of its common-mode feedback.
* The switches are placed at the top, so that a disabled generator rests at VSS
* with no charge left on its coupling capacitors.
xmd1   top1  ENB   VDDH VDDH sg13_hv_pmos w=2u   l=0.5u
xrt1   top1  VCM1  VSS  rhigh w=0.5u l=308u                 $ 1 Mohm
xrb1   VCM1  VSS   VSS  rhigh w=0.5u l=308u
xcd1   VCM1  VSS   cap_cmim w=36u l=36u                     $ 2 pF

xmd2   top2  ENB   VDDH VDDH sg13_hv_pmos w=2u   l=0.5u
xrt2   top2  VCM2  VSS  rhigh w=0.5u l=308u
xrb2   VCM2  VSS   VSS  rhigh w=0.5u l=308u
xcd2   VCM2  VSS   cap_cmim w=36u l=36u

* wire load estimates
cw1    PBIAS VSS   50f
cw2    VCM1  VSS   50f
cw3    VCM2  VSS   50f

.ends gng_bias
