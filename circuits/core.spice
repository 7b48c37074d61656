* ------------------------------------------------------------------------------
* core.spice  Comparator, latch and bottom-plate drivers
* ------------------------------------------------------------------------------

.include strongarm.spice
.include sr_latch.spice
.include driver.spice

.subckt core TOPP TOPN BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN11
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2
+ D1 D0 DRV_EN ZERO COMP_CLK COMP_P COMP_N VREFP VREFN VDDA VSS

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

* clock receiver and driver
XCKRP CLKB COMP_CLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u   $ receiver, long and narrow against a VDDD-level gate
XCKRN CLKB COMP_CLK VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u  $ sets the evaluation edge
XCKDP CLK  CLKB     VDDA VDDA sg13_lv_pmos w=4u   l=0.13u ng=2
XCKDN CLK  CLKB     VSS  VSS  sg13_lv_nmos w=2u   l=0.13u

* TOPN on the positive input, so COMP_P rises when TOPN is above TOPP
XCMP  TOPN TOPP CP CN CLK VDDA VSS strongarm
XLAT  CN   CP   COMP_P COMP_N VDDA VSS sr_latch

* ------------------------------------------------------------------------------
* Driver controls
* ------------------------------------------------------------------------------

* Every line from the logic arrives at VDDD, up to 0.24 V below VDDA, so it
* first meets a receiver whose PMOS is long and narrow to hold its static
* current down.

* enable: DRV_EN or ZERO
XDRRP DRB  DRV_EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDRRN DRB  DRV_EN VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XZRRP ZR   ZERO   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XZRRN ZR   ZERO   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XENPA EN0  DRB    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XENPB EN0  ZR     VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XENNA EN0  DRB    ENS  VSS  sg13_lv_nmos w=0.6u l=0.13u  $ stack of two
XENNB ENS  ZR     VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u
XENBP ENB  EN0    VDDA VDDA sg13_lv_pmos w=2u   l=0.13u  $ 24 drivers
XENBN ENB  EN0    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XENCP EN   ENB    VDDA VDDA sg13_lv_pmos w=2u   l=0.13u
XENCN EN   ENB    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u

* Mid-pattern select, held after ZERO falls. When ZERO and DRV_EN fall
* together the drivers must let go before the N side leaves the mid pattern,
* because the charge on the bottom plates is handed back to OUT at the next
* sampling. ZR is delayed by four slow stages, and the select follows the
* later of the two on release and the earlier on set.
XZD1P ZD1  ZR     VDDA VDDA sg13_lv_pmos w=0.6u l=1u     $ about 0.4 ns a stage at fast_cold
XZD1N ZD1  ZR     VSS  VSS  sg13_lv_nmos w=0.3u l=1u
XZD2P ZD2  ZD1    VDDA VDDA sg13_lv_pmos w=0.6u l=1u
XZD2N ZD2  ZD1    VSS  VSS  sg13_lv_nmos w=0.3u l=1u
XZD3P ZD3  ZD2    VDDA VDDA sg13_lv_pmos w=0.6u l=1u
XZD3N ZD3  ZD2    VSS  VSS  sg13_lv_nmos w=0.3u l=1u
XZD4P ZD4  ZD3    VDDA VDDA sg13_lv_pmos w=0.6u l=1u
XZD4N ZD4  ZD3    VSS  VSS  sg13_lv_nmos w=0.3u l=1u
XZHPA ZBN  ZR     VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XZHPB ZBN  ZD4    VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XZHNA ZBN  ZR     ZHS  VSS  sg13_lv_nmos w=0.6u l=0.13u
XZHNB ZHS  ZD4    VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u
XZBP  ZB   ZBN    VDDA VDDA sg13_lv_pmos w=2u   l=0.13u  $ 24 drivers
XZBN  ZB   ZBN    VSS  VSS  sg13_lv_nmos w=1u   l=0.13u
XZFP  ZF   ZB     VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XZFN  ZF   ZB     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* data receivers, N side, complement of the P side
XDP11 DB11 D11  VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN11 DB11 D11  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDP10 DB10 D10  VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN10 DB10 D10  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDP9  DB9  D9   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN9  DB9  D9   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDP8  DB8  D8   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN8  DB8  D8   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDP7  DB7  D7   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN7  DB7  D7   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDP6  DB6  D6   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN6  DB6  D6   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDP5  DB5  D5   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN5  DB5  D5   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDP4  DB4  D4   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN4  DB4  D4   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDP3  DB3  D3   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN3  DB3  D3   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDP2  DB2  D2   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN2  DB2  D2   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDP1  DB1  D1   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN1  DB1  D1   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XDP0  DB0  D0   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u
XDN0  DB0  D0   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

* data on VDDA, P side
XAP11 DA11 DB11 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN11 DA11 DB11 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XAP10 DA10 DB10 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN10 DA10 DB10 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XAP9  DA9  DB9  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN9  DA9  DB9  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XAP8  DA8  DB8  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN8  DA8  DB8  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XAP7  DA7  DB7  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN7  DA7  DB7  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XAP6  DA6  DB6  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN6  DA6  DB6  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XAP5  DA5  DB5  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN5  DA5  DB5  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XAP4  DA4  DB4  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN4  DA4  DB4  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XAP3  DA3  DB3  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN3  DA3  DB3  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XAP2  DA2  DB2  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN2  DA2  DB2  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XAP1  DA1  DB1  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN1  DA1  DB1  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XAP0  DA0  DB0  VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XAN0  DA0  DB0  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Bottom-plate drivers
* ------------------------------------------------------------------------------

* Output devices scale with the weight, so every branch has about the same RC
* (0.5 ns at typical) and the DAC settles as one pole. Each PMOS has the
* on-resistance of its NMOS at typical, so the comparator kickback meets the
* same impedance on both top plates. From 32 units down the NMOS is minimum.

* P side
XBP11 BP11 DA11  ZB ZF  EN ENB VREFP VREFN VDDA VSS driver wp=6u   ngp=3 wn=2.4u  ngn=2 wd=0.6u
XBP10 BP10 DA10  ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=3u   ngp=2 wn=1.2u  ngn=1 wd=0.4u
XBP9  BP9  DA9   ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=1.5u ngp=1 wn=0.6u  ngn=1 wd=0.3u
XBP8  BP8  DA8   ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBP7  BP7  DA7   ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.75u ngp=1 wn=0.3u  ngn=1 wd=0.2u
XBP6  BP6  DA6   ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBP5  BP5  DA5   ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBP4  BP4  DA4   ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBP3  BP3  DA3   ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBP2  BP2  DA2   ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBP1  BP1  DA1   ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBP0  BP0  DA0   ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u

* N side
XBN11 BN11 DB11 ZB ZF  EN ENB VREFP VREFN VDDA VSS driver wp=6u   ngp=3 wn=2.4u  ngn=2 wd=0.6u
XBN10 BN10 DB10 ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=3u   ngp=2 wn=1.2u  ngn=1 wd=0.4u
XBN9  BN9  DB9  ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=1.5u ngp=1 wn=0.6u  ngn=1 wd=0.3u
XBN8  BN8  DB8  ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBN7  BN7  DB7  ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.75u ngp=1 wn=0.3u  ngn=1 wd=0.2u
XBN6  BN6  DB6  ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBN5  BN5  DB5  ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBN4  BN4  DB4  ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBN3  BN3  DB3  ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBN2  BN2  DB2  ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBN1  BN1  DB1  ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u
XBN0  BN0  VSS  ZB VSS EN ENB VREFP VREFN VDDA VSS driver wp=0.4u ngp=1 wn=0.15u ngn=1 wd=0.2u

.ends core
