* ------------------------------------------------------------------------------
* sr_latch.spice  Set-reset latch behind the comparator
* ------------------------------------------------------------------------------

.subckt sr_latch SETB RESETB Q QB VDDA VSS

* Inverters keep the comparator load the same whatever the latch holds, so the
* last decision does not leave a memory offset in the comparator.
XPS   SET  SETB   VDDA VDDA sg13_lv_pmos w=1u   l=0.13u
XNS   SET  SETB   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XPR   RST  RESETB VDDA VDDA sg13_lv_pmos w=1u   l=0.13u
XNR   RST  RESETB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* Q side
XPQR  PQ   RST    VDDA VDDA sg13_lv_pmos w=2u   l=0.13u
XPQF  Q    QB     PQ   VDDA sg13_lv_pmos w=2u   l=0.13u
XNQR  Q    RST    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XNQF  Q    QB     VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* QB side
XPBS  PB   SET    VDDA VDDA sg13_lv_pmos w=2u   l=0.13u
XPBF  QB   Q      PB   VDDA sg13_lv_pmos w=2u   l=0.13u
XNBS  QB   SET    VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XNBF  QB   Q      VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

.ends sr_latch
