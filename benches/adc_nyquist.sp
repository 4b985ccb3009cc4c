arorangesar whole converter, 16 samples of a 4.765625 MHz sine at 90 % of full scale
* A record of `make records`: close to Nyquist, so the input swings by up to 230 LSB from one sample to the next.
.param fin=4.765625e6
.param fraction=0.90
.param phase=0.6
.param conversions=16
.include $ROOT/benches/converter_fixture.inc
.end
