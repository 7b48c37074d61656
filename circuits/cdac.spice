* ------------------------------------------------------------------------------
* cdac.spice  Differential binary MIM capacitor DAC
* ------------------------------------------------------------------------------

.subckt cdac TOPP TOPN BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN11
+ BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS

* One instance per weight, so that each draws its own mismatch. PLUS is the
* upper MIM plate and faces the top-plate net, because the Metal5 lower plate
* then screens it from the substrate and carries that parasitic to a driven net.
* W and L give w times 2.150 fF including the perimeter term of the model,
* and keep to the MIM rules (width MIM.a, minimum area MIM.f, maximum MIM.g).

* P side
XCP11 TOPP BP11 cap_cmim w=26.89u  l=27.185u  $ 512
XCP10 TOPP BP10 cap_cmim w=19.005u l=19.2u    $ 256
XCP9  TOPP BP9  cap_cmim w=13.35u  l=13.635u  $ 128
XCP8  TOPP BP8  cap_cmim w=6.63u   l=6.81u    $  32  redundant
XCP7  TOPP BP7  cap_cmim w=9.435u  l=9.615u   $  64
XCP6  TOPP BP6  cap_cmim w=6.63u   l=6.81u    $  32
XCP5  TOPP BP5  cap_cmim w=4.61u   l=4.865u   $  16
XCP4  TOPP BP4  cap_cmim w=3.23u   l=3.44u    $   8
XCP3  TOPP BP3  cap_cmim w=2.28u   l=2.405u   $   4
XCP2  TOPP BP2  cap_cmim w=1.495u  l=1.8u     $   2
XCP1  TOPP BP1  cap_cmim w=1.145u  l=1.145u   $   1
XCP0  TOPP BP0  cap_cmim w=1.145u  l=1.145u   $   1  dummy

* N side
XCN11 TOPN BN11 cap_cmim w=26.89u  l=27.185u  $ 512
XCN10 TOPN BN10 cap_cmim w=19.005u l=19.2u    $ 256
XCN9  TOPN BN9  cap_cmim w=13.35u  l=13.635u  $ 128
XCN8  TOPN BN8  cap_cmim w=6.63u   l=6.81u    $  32  redundant
XCN7  TOPN BN7  cap_cmim w=9.435u  l=9.615u   $  64
XCN6  TOPN BN6  cap_cmim w=6.63u   l=6.81u    $  32
XCN5  TOPN BN5  cap_cmim w=4.61u   l=4.865u   $  16
XCN4  TOPN BN4  cap_cmim w=3.23u   l=3.44u    $   8
XCN3  TOPN BN3  cap_cmim w=2.28u   l=2.405u   $   4
XCN2  TOPN BN2  cap_cmim w=1.495u  l=1.8u     $   2
XCN1  TOPN BN1  cap_cmim w=1.145u  l=1.145u   $   1
XCN0  TOPN BN0  cap_cmim w=1.145u  l=1.145u   $   1  dummy

* ------------------------------------------------------------------------------
* Wire loads, estimates
* ------------------------------------------------------------------------------

* top-plate strap over the array and the run to the comparator
CWTP  TOPP VSS 40f
CWTN  TOPN VSS 40f

* Metal5 plate to substrate and route from the driver
CWBP11 BP11 VSS 18.5f
CWBP10 BP10 VSS 15.3f
CWBP9  BP9  VSS 13.4f
CWBP8  BP8  VSS 11.6f
CWBP7  BP7  VSS 12.3f
CWBP6  BP6  VSS 11.6f
CWBP5  BP5  VSS 11.1f
CWBP4  BP4  VSS 10.8f
CWBP3  BP3  VSS 10.6f
CWBP2  BP2  VSS 10.5f
CWBP1  BP1  VSS 10.4f
CWBP0  BP0  VSS 10.4f
CWBN11 BN11 VSS 18.5f
CWBN10 BN10 VSS 15.3f
CWBN9  BN9  VSS 13.4f
CWBN8  BN8  VSS 11.6f
CWBN7  BN7  VSS 12.3f
CWBN6  BN6  VSS 11.6f
CWBN5  BN5  VSS 11.1f
CWBN4  BN4  VSS 10.8f
CWBN3  BN3  VSS 10.6f
CWBN2  BN2  VSS 10.5f
CWBN1  BN1  VSS 10.4f
CWBN0  BN0  VSS 10.4f

.ends cdac
