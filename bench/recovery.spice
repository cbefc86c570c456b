* AMITA recovery: servo on, ambient steps of 0 to 50 uA and back

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

.param alc=1
XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode iph0=0 iph1=50u delay=100u width=5m edge=1n

.control
save out ref
tran 2u 10m 0 2u
let vo = v(out) - v(ref)

* last exit from 1 mV about each settled level
meas tran v_lit avg vo from=4.6m to=5.1m
meas tran v_dark avg vo from=9.5m to=10m
let err_up = abs(vo - v_lit) - 1m
let err_down = abs(vo - v_dark) - 1m
meas tran t_up when err_up=0 cross=last from=100u to=5.1m
meas tran t_down when err_down=0 cross=last from=5.1m to=10m
let recovery_ms = (t_up - 100u) * 1e3
let recovery_down_ms = (t_down - 5.1m) * 1e3

* OUT's swing away from REF on each step
meas tran swing_up_mv max vo from=100u to=5.1m
meas tran swing_down_mv min vo from=5.1m to=10m
print recovery_ms recovery_down_ms
.endc
.end
