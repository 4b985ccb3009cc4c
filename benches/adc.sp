arorangesar whole converter, 16 samples of a 1.875 MHz sine at 87 % of full scale
* The run times are recorded in benches/README.md.
.param fin=1.875e6
.param fraction=0.87
.param phase=0.3
.param conversions=16
.include $ROOT/benches/converter_fixture.inc
.end
