* ------------------------------------------------------------------------------
* gng_shifter.spice  Enable level shifter from VDDD to VDDH
* ------------------------------------------------------------------------------

.subckt gng_shifter EN ENH ENB VDDD VDDH VSS

* input inverter on VDDD
xmip enl EN  VDDD VDDD sg13_lv_pmos w=1u   l=0.13u
xmin enl EN  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* cross-coupled latch
xmna ENB EN  VSS  VSS  sg13_hv_nmos w=2u   l=0.45u  $ gate sees VDDD only, so much stronger than the PMOS
xmnb ENH enl VSS  VSS  sg13_hv_nmos w=2u   l=0.45u
xmpa ENB ENH VDDH VDDH sg13_hv_pmos w=0.5u l=1u
xmpb ENH ENB VDDH VDDH sg13_hv_pmos w=0.5u l=1u

* wire load estimates
cw1  ENH VSS 20f
cw2  ENB VSS 20f

.ends gng_shifter
