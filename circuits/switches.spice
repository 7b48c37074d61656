* ------------------------------------------------------------------------------
* switches.spice  Gates and analog switches on VDDA
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

.subckt inverter A Y VDDA VSS wn=0.3u wp=0.45u lengthn=0.13u lengthp=0.13u
XN Y A VSS  VSS  sg13_lv_nmos w={wn} l={lengthn}
XP Y A VDDA VDDA sg13_lv_pmos w={wp} l={lengthp}
.ends inverter

* Input stage for a line that arrives at VDDD levels. A high input that is
* 0.24 V below VDDA leaves the PMOS just below threshold, so it is long and
* narrow to hold the static current down.
.subckt receiver A Y VDDA VSS
XN Y A VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u
XP Y A VDDA VDDA sg13_lv_pmos w=0.3u  l=0.5u
.ends receiver

.subckt nand2 A B Y VDDA VSS wn=0.6u wp=0.45u
XNA Y   A mid  VSS  sg13_lv_nmos w={wn} l=0.13u  $ stack of two, twice the inverter width
XNB mid B VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XPA Y   A VDDA VDDA sg13_lv_pmos w={wp} l=0.13u
XPB Y   B VDDA VDDA sg13_lv_pmos w={wp} l=0.13u
.ends nand2

.subckt nand3 A B C Y VDDA VSS wn=0.9u wp=0.45u
XNA Y    A mid1 VSS  sg13_lv_nmos w={wn} l=0.13u  $ stack of three, three times the inverter width
XNB mid1 B mid2 VSS  sg13_lv_nmos w={wn} l=0.13u
XNC mid2 C VSS  VSS  sg13_lv_nmos w={wn} l=0.13u
XPA Y    A VDDA VDDA sg13_lv_pmos w={wp} l=0.13u
XPB Y    B VDDA VDDA sg13_lv_pmos w={wp} l=0.13u
XPC Y    C VDDA VDDA sg13_lv_pmos w={wp} l=0.13u
.ends nand3

.subckt nor2 A B Y VDDA VSS
XNA Y   A VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XNB Y   B VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u
XPA mid A VDDA VDDA sg13_lv_pmos w=0.9u  l=0.13u  $ stack of two
XPB Y   B mid  VDDA sg13_lv_pmos w=0.9u  l=0.13u
.ends nor2

* Delay stage, long channel on both sides
.subckt delay_stage A Y VDDA VSS
XN Y A VSS  VSS  sg13_lv_nmos w=0.3u l=0.5u  $ about 0.12 ns a stage at fast_cold
XP Y A VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u
.ends delay_stage

* Slow delay stage, for delays of a nanosecond and more
.subckt delay_slow A Y VDDA VSS
XN Y A VSS  VSS  sg13_lv_nmos w=0.3u l=1u  $ about 0.4 ns a stage at fast_cold
XP Y A VDDA VDDA sg13_lv_pmos w=0.6u l=1u
.ends delay_slow

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------

* Long channels lower both thresholds enough that the gate conducts over the
* whole 0 to VDDA range at 1.08 V and -40 C. Ln = 0.8u and Lp = 0.3u with
* Wp/Wn = 4/3 give the least worst-case resistance for the width.
.subckt tgate A B EN ENB VDDA VSS wn=1u wp=1.33u ngn=1 ngp=1
XN A EN  B VSS  sg13_lv_nmos w={wn} l=0.8u ng={ngn}
XP A ENB B VDDA sg13_lv_pmos w={wp} l=0.3u ng={ngp}
.ends tgate
