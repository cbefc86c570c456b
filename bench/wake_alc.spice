* AMITA wake with ALC high: PD falls at 2 us at dark, to OUT settled against REF

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

.param alc=1 pd=1 pd_end=0 pd_at=2u
XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode

.control
save out ref
tran 1u 3m 0 2u
let diff = v(out) - v(ref)
meas tran diff_final avg diff from=2.5m to=3m

* last exit from a 1 mV band around the settled difference
let err = abs(diff - diff_final) - 1m
meas tran t_last when err=0 cross=last
let settle_ms = (t_last - 2u) * 1e3
print settle_ms
.endc
.end
