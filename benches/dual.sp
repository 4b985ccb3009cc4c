arorangesar_dual both channels, 3 samples of a 1.875 MHz sine and its quadrature at 87 % of full scale
* A short record for the settling, EOC and power rows. The kick on the references
* does not depend on the code, and every decision of the record is judged.
.param fin=1.875e6
.param fraction_a=0.87
.param fraction_b=0.87
.param phase=0.3
.param conversions=3
.include $ROOT/benches/dual_fixture.inc
.end
