* AMITA dark: output offset against REF with no photocurrent

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode

.control
save out ref
tran 1n 1u 0 1n
let vo = v(out) - v(ref)
* late window, well after the bias lines' 100 kHz low-pass
meas tran v_dark avg vo from=0.9u to=1u
let dark_offset_mv = v_dark * 1e3
print dark_offset_mv
.endc
.end
