arorangesar_dual both channels, 8 samples of a 1.875 MHz sine and its quadrature at 90 % of full scale
* A record of `make dual` for each channel's code error.
.param fin=1.875e6
.param fraction_a=0.9
.param fraction_b=0.9
.param phase=0.3
.param conversions=8
.include $ROOT/benches/dual_fixture.inc
.end
