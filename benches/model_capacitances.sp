arorangesar capacitor array, every line to each top plate, for the real-number model

* Every port sits on a 0 V source. With one of them driven at 1 V ac, the current in
* VTOPP or VTOPN is j w C from the driven node to that top plate, and with a top
* plate driven, its own source carries the plate's whole capacitance.
XDAC TOPP TOPN BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VSS sar_capdac

VTOPP TOPP 0 dc 0 ac 0
VTOPN TOPN 0 dc 0 ac 0
VBP6 BP6 0 dc 0 ac 0
VBP5 BP5 0 dc 0 ac 0
VBP4 BP4 0 dc 0 ac 0
VBP3 BP3 0 dc 0 ac 0
VBP2 BP2 0 dc 0 ac 0
VBP1 BP1 0 dc 0 ac 0
VBP0 BP0 0 dc 0 ac 0
VBPD BPD 0 dc 0 ac 0
VBN6 BN6 0 dc 0 ac 0
VBN5 BN5 0 dc 0 ac 0
VBN4 BN4 0 dc 0 ac 0
VBN3 BN3 0 dc 0 ac 0
VBN2 BN2 0 dc 0 ac 0
VBN1 BN1 0 dc 0 ac 0
VBN0 BN0 0 dc 0 ac 0
VBND BND 0 dc 0 ac 0
VVSS VSS 0 dc 0

.control
let omega = 2 * pi * 1e6

* each line to both top plates, fF
foreach side p n
  foreach line 6 5 4 3 2 1 0 d
    alter vb{$side}{$line} acmag = 1
    ac lin 1 1e6 1e6
    let farads = imag(i(vtopp)) / omega * 1e15
    echo "cap_{$side}{$line}_topp_ff = $&farads"
    let farads = imag(i(vtopn)) / omega * 1e15
    echo "cap_{$side}{$line}_topn_ff = $&farads"
    alter vb{$side}{$line} acmag = 0
  end
end

* whole top plates and their coupling; the driven source delivers the current
alter vtopp acmag = 1
ac lin 1 1e6 1e6
let farads = -imag(i(vtopp)) / omega * 1e15
echo "ctot_p_ff = $&farads"
let farads = imag(i(vtopn)) / omega * 1e15
echo "cap_tops_ff = $&farads"
alter vtopp acmag = 0

alter vtopn acmag = 1
ac lin 1 1e6 1e6
let farads = -imag(i(vtopn)) / omega * 1e15
echo "ctot_n_ff = $&farads"
.endc

.end
