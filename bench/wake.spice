* AMITA wake: PD falls at 2 us with ALC low, to a settled output

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

.param pd=1 pd_end=0 pd_at=2u
XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode

.control
save out ref
tran 10n 40u 0 10n
meas tran out_final avg v(out) from=35u to=40u
meas tran ref_final avg v(ref) from=35u to=40u

* 5 mV bands, the later of OUT and REF
let err_out = abs(v(out) - out_final) - 5m
let err_ref = abs(v(ref) - ref_final) - 5m
meas tran t_out when err_out=0 cross=last
meas tran t_ref when err_ref=0 cross=last
let settle_us = ((t_out + t_ref + abs(t_out - t_ref)) / 2 - 2u) * 1e6
print settle_us
.endc
.end
