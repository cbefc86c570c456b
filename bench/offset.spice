* AMITA offset: servo on, OUT against REF at dark

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

.param alc=1
XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode

.control
* The servo's integrator has no DC path of its own, so the operating point is its settled state.
op
let offset_mv = (v(out) - v(ref)) * 1e3
print offset_mv
.endc
.end
