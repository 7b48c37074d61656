* ------------------------------------------------------------------------------
* strongarm.spice  StrongARM latch comparator
* ------------------------------------------------------------------------------

.subckt strongarm INP INN OUTP OUTN CLK VDDA VSS

* The input pair is kept small because its gate charge kicks the top plates
* at each clock edge, and the driver impedance behind them depends on the code.
XTAIL TAIL CLK  VSS  VSS  sg13_lv_nmos w=4u   l=0.13u ng=2  $ deep triode when on
XINP  MIDN INP  TAIL VSS  sg13_lv_nmos w=3u   l=0.2u  ng=2
XINN  MIDP INN  TAIL VSS  sg13_lv_nmos w=3u   l=0.2u  ng=2

* Long channels lower both thresholds, so the latch still regenerates at
* 1.08 V and -40 C, where short-channel Vtn + |Vtp| exceeds the supply.
XLNN  OUTN OUTP MIDN VSS  sg13_lv_nmos w=2u   l=0.5u  ng=2
XLNP  OUTP OUTN MIDP VSS  sg13_lv_nmos w=2u   l=0.5u  ng=2
XLPN  OUTN OUTP VDDA VDDA sg13_lv_pmos w=2u   l=0.5u  ng=2
XLPP  OUTP OUTN VDDA VDDA sg13_lv_pmos w=2u   l=0.5u  ng=2

* reset
XRON  OUTN CLK  VDDA VDDA sg13_lv_pmos w=1u   l=0.13u
XROP  OUTP CLK  VDDA VDDA sg13_lv_pmos w=1u   l=0.13u
XRMN  MIDN CLK  VDDA VDDA sg13_lv_pmos w=1u   l=0.13u
XRMP  MIDP CLK  VDDA VDDA sg13_lv_pmos w=1u   l=0.13u

* The node capacitors stretch the integration window, which sets the noise.
XCON  OUTN VSS  cap_cmim w=5.1u l=5.1u
XCOP  OUTP VSS  cap_cmim w=5.1u l=5.1u
XCMN  MIDN VSS  cap_cmim w=2.5u l=2.5u
XCMP  MIDP VSS  cap_cmim w=2.5u l=2.5u

.ends strongarm
