arorangesar whole converter, 16 samples of a 1.640625 MHz sine at 108 % of full scale
* A record of `make records`: 6 samples lie 5 to 10 LSB beyond the range (3 at each rail), and their
* codes must stay at 0 or 255.
.param fin=1.640625e6
.param fraction=1.08
.param phase=4.5
.param conversions=16
.include $ROOT/benches/converter_fixture.inc
.end
