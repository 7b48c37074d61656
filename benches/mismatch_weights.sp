DAC capacitor weights of one mismatch sample
* ------------------------------------------------------------------------------
* mismatch_weights.sp  AC currents of every DAC capacitor
* ------------------------------------------------------------------------------

* Template of scripts/mismatch.py, which fills in the paths
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------

* Both plates are driven in phase, since the cdac couples its sides by
* nothing but VSS. The source current gives the top-plate gain of the array.
VTOPP topp_src 0 dc 0.6 ac 1
VTOPN topn_src 0 dc 0.6 ac 1
RTOPP topp_src topp_a 10
RTOPN topn_src topn_a 10
VITP  topp_a   topp   0
VITN  topn_a   topn   0

* ------------------------------------------------------------------------------
* Bottom plates
* ------------------------------------------------------------------------------

* Every bottom plate returns to the reference through its own ammeter, so
* each current is that of one capacitor and the wire loads to VSS carry none
VREFN ref_src 0 0.1875
RREFN ref_src ref 10

VBP11 ref bp11 0
VBP10 ref bp10 0
VBP9  ref bp9  0
VBP8  ref bp8  0
VBP7  ref bp7  0
VBP6  ref bp6  0
VBP5  ref bp5  0
VBP4  ref bp4  0
VBP3  ref bp3  0
VBP2  ref bp2  0
VBP1  ref bp1  0
VBP0  ref bp0  0
VBN11 ref bn11 0
VBN10 ref bn10 0
VBN9  ref bn9  0
VBN8  ref bn8  0
VBN7  ref bn7  0
VBN6  ref bn6  0
VBN5  ref bn5  0
VBN4  ref bn4  0
VBN3  ref bn3  0
VBN2  ref bn2  0
VBN1  ref bn1  0
VBN0  ref bn0  0

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

XDAC topp topn
+ bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac lin 1 1meg 1meg
foreach side p n
  foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
    let current = mag(i(vb{$side}{$bit}))
    echo "capacitor_current $side $bit $&current"
  end
  let current = mag(i(vit{$side}))
  echo "top_current $side $&current"
end
.endc

.end
