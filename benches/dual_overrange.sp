arorangesar_dual channel A at 110 % of full scale beside channel B at 87 %, 8 samples of 1.875 MHz in quadrature
* A record of `make dual`: what a clipped input on channel A does to channel B.
* Two of channel A's samples lie beyond the range and are judged against their rail.
.param fin=1.875e6
.param fraction_a=1.1
.param fraction_b=0.87
.param phase=0.3
.param conversions=8
.include $ROOT/benches/dual_fixture.inc
.end
