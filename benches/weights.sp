arorangesar capacitor array weights

* Every port sits on a 0 V source, so with one of them driven at 1 V ac the current in
* VTOPP or VTOPN is j w C from the driven node to that top plate, and the current in the
* driven source is the node's whole capacitance. Both top plates are read for every line,
* because each line also couples a little to the other side's plate. The post script
* turns these into the parasitic of each top plate and the DNL of the 8-bit transfer.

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

* bit weights, cross terms and whole bit-line capacitance, fF
foreach bit 6 5 4 3 2 1 0 d
  alter vbp$bit acmag = 1
  ac lin 1 1e6 1e6
  let farads = imag(i(vtopp)) / omega * 1e15
  echo "cp{$bit}_ff = $&farads"
  let farads = imag(i(vtopn)) / omega * 1e15
  echo "xp{$bit}_ff = $&farads"
  let farads = -imag(i(vbp$bit)) / omega * 1e15
  echo "line_p{$bit}_ff = $&farads"
  alter vbp$bit acmag = 0

  alter vbn$bit acmag = 1
  ac lin 1 1e6 1e6
  let farads = imag(i(vtopn)) / omega * 1e15
  echo "cn{$bit}_ff = $&farads"
  let farads = imag(i(vtopp)) / omega * 1e15
  echo "xn{$bit}_ff = $&farads"
  let farads = -imag(i(vbn$bit)) / omega * 1e15
  echo "line_n{$bit}_ff = $&farads"
  alter vbn$bit acmag = 0
end

* whole top plates; the source delivers the current, hence the sign
alter vtopp acmag = 1
ac lin 1 1e6 1e6
let farads = -imag(i(vtopp)) / omega * 1e15
echo "ctot_p_ff = $&farads"
alter vtopp acmag = 0

alter vtopn acmag = 1
ac lin 1 1e6 1e6
let farads = -imag(i(vtopn)) / omega * 1e15
echo "ctot_n_ff = $&farads"
.endc

.end
