* ------------------------------------------------------------------------------
* boost.spice  Clock-boosted gate driver for the input switches
* ------------------------------------------------------------------------------

* GATE follows VIN + VDDA while CLK is high and sits at VSS while it is low.
* TOP rises above VDDA, so the PMOS devices on it sit in a well tied to TOP.
.subckt boost VIN GATE CLK CLKB VDDA VSS

* Boost capacitor
XCB  TOP  BOT  cap_cmim w=11.495u l=11.495u     $ 200 fF, GATE rises 0.83 VDDA over VIN against 40 fF

* Precharge while off
XMPC TOP  GATE VDDA TOP sg13_lv_pmos w=1u   l=0.13u  $ recharges 200 fF well inside the off phase
XMNB BOT  CLKB VSS  VSS sg13_lv_nmos w=1u   l=0.13u

* Gate discharge; the cascode keeps no more than VDDA across each device
XMNC GATE VDDA DIS  VSS sg13_lv_nmos w=1u   l=0.13u  $ GATE low within 0.3 ns
XMND DIS  CLKB VSS  VSS sg13_lv_nmos w=1u   l=0.13u

* Boost path while on
XMNI VIN  GATE BOT  VSS sg13_lv_nmos w=1u   l=0.13u  $ BOT follows VIN within a few ns
XMPT GATE CTRL TOP  TOP sg13_lv_pmos w=1u   l=0.13u  $ GATE up within 0.3 ns

* CTRL pulled to BOT to turn the boost path on and to TOP to turn it off.
* The clocked NMOS starts the boost, the gated one then passes BOT fully.
XMNS CTRL CLK  BOT  VSS sg13_lv_nmos w=0.6u l=0.13u  $ overrides XMPO at turn-on
XMNG CTRL GATE BOT  VSS sg13_lv_nmos w=0.6u l=0.13u
XMPO CTRL GATE TOP  TOP sg13_lv_pmos w=0.3u l=0.13u  $ weak, only holds the path off

* Estimated wire loads
Cw_top  TOP  VSS 3f
Cw_gate GATE VSS 5f
.ends boost
