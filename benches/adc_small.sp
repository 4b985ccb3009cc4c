arorangesar whole converter, 16 samples of a 546.875 kHz sine at 35 % of full scale
* A record of `make records`: small codes around mid-scale, where the MSB and the next bits change least.
.param fin=0.546875e6
.param fraction=0.35
.param phase=2.2
.param conversions=16
.include $ROOT/benches/converter_fixture.inc
.end
