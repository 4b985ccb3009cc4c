arorangesar whole converter, 16 samples of a 2.265625 MHz sine at 92 % of full scale, 45 % clock duty
* A record of `make records`: the shortest clock high time that the datasheet allows.
.param fin=2.265625e6
.param fraction=0.92
.param phase=4.0
.param conversions=16
.include $ROOT/benches/converter_fixture.inc
* After the include, so that it replaces the fixture's 50 %
.param clock_duty=0.45
.end
