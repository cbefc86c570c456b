* AMITA step: 1% settling and tails of a 10 uA photocurrent step, up and back to dark

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

* up at 50 ns, down at 450 ns, on a DC photocurrent idc
.param idc=0
XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode iph0={idc} iph1={idc + 10u} delay=50n width=399n edge=1n

* The time step stays at its 100 ps ceiling, a tenth of the 1 ns edge. Against a 20 ps ceiling
* at tt it moves the 30 ns tails by under 0.0001% of the step and the settling time by 0.001 ns,
* and takes a fifth of the time.
.control
save out ref
tran 20p 800n 0 100p
let vo = v(out) - v(ref)
wrdata step.txt vo

* levels, each judged at least 300 ns after its edge
meas tran v_dark avg vo from=30n to=50n
meas tran v_lit avg vo from=360n to=450n
meas tran v_final avg vo from=760n to=800n
let step_rise = v_lit - v_dark
let step_fall = v_final - v_lit

* last exit from the 1% band, from each input 50% point
let err_rise = abs(vo - v_lit) - 0.01 * abs(step_rise)
let err_fall = abs(vo - v_final) - 0.01 * abs(step_fall)
meas tran t_rise_exit when err_rise=0 cross=last from=50.5n to=450n
meas tran t_fall_exit when err_fall=0 cross=last from=450.5n to=800n
let settle_rise_ns = (t_rise_exit - 50.5n) * 1e9
let settle_fall_ns = (t_fall_exit - 450.5n) * 1e9
let settle_ns = (settle_rise_ns + settle_fall_ns + abs(settle_rise_ns - settle_fall_ns)) / 2

* signed tails in % of the step, positive beyond the final level
let tail_rise = (vo - v_lit) / step_rise * 100
let tail_fall = (vo - v_final) / step_fall * 100
meas tran tail30_rise_pct find tail_rise at=80.5n
meas tran tail100_rise_pct find tail_rise at=150.5n
meas tran tail30_fall_pct find tail_fall at=480.5n
meas tran tail100_fall_pct find tail_fall at=550.5n

print settle_rise_ns settle_fall_ns settle_ns
.endc
.end
