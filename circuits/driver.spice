* ------------------------------------------------------------------------------
* driver.spice  Tri-state bottom-plate driver with predrive
* ------------------------------------------------------------------------------

* SEL may arrive at the digital rail, up to 0.24 V above or below VDDA.
* Output devices are sized with the weight for equal RC per branch.
.subckt driver BOT SEL ZB ZF EN ENB VREFP VREFN VDDA VSS
+ params: wp=1u wn=0.5u wd=0.3u ngp=1 ngn=1

* select: UPB = not (SEL and ZB or ZF)
XPSA  SU   SEL  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XPSB  SU   ZB   VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XPSF  UPB  ZF   SU   VDDA sg13_lv_pmos w=0.6u l=0.13u
XNSA  UPB  SEL  SN   VSS  sg13_lv_nmos w=0.4u l=0.13u
XNSB  SN   ZB   VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u
XNSF  UPB  ZF   VSS  VSS  sg13_lv_nmos w=0.2u l=0.13u

XPUP  UP   UPB  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XNUP  UP   UPB  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* PMOS gate: NAND of UP and EN
XPGU  PG   UP   VDDA VDDA sg13_lv_pmos w={2*wd} l=0.13u
XPGE  PG   EN   VDDA VDDA sg13_lv_pmos w={2*wd} l=0.13u
XNGU  PG   UP   PGN  VSS  sg13_lv_nmos w={2*wd} l=0.13u
XNGE  PGN  EN   VSS  VSS  sg13_lv_nmos w={2*wd} l=0.13u

* NMOS gate: NOR of UP and ENB
XPNU  NGP  UP   VDDA VDDA sg13_lv_pmos w={4*wd} l=0.13u
XPNE  NG   ENB  NGP  VDDA sg13_lv_pmos w={4*wd} l=0.13u
XNNU  NG   UP   VSS  VSS  sg13_lv_nmos w={wd}   l=0.13u
XNNE  NG   ENB  VSS  VSS  sg13_lv_nmos w={wd}   l=0.13u

* output devices
XOUTP BOT  PG   VREFP VDDA sg13_lv_pmos w={wp} l=0.13u ng={ngp}
XOUTN BOT  NG   VREFN VSS  sg13_lv_nmos w={wn} l=0.13u ng={ngn}

.ends driver
