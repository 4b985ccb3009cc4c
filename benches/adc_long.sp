arorangesar whole converter, 24 samples of a 3.046875 MHz sine at 95 % of full scale
* Too long for CI: a record of `make records`, a second input for the deck's settings.
.param fin=3.046875e6
.param fraction=0.95
.param phase=1.1
.param conversions=24
.include $ROOT/benches/converter_fixture.inc
.end
