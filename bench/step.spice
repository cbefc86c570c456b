* AMITA step: settling of a 10 uA photocurrent step to 1%

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice

XDUT in out ref ibias trim0 trim1 trim2 vdd 0 amita
XPD  in 0 photodiode iph0=0 iph1=10u delay=50n edge=1n

.control
save out ref
tran 20p 500n 0 20p
let vo = v(out) - v(ref)
* levels before and after
meas tran v_before avg vo from=30n to=50n
meas tran v_after avg vo from=450n to=500n
* 1% band
let band = 0.01 * abs(v_after - v_before)
let err = abs(vo - v_after) - band
* last band crossing
meas tran t_last_exit when err=0 cross=last
* from the input's 50% point
let settle_ns = (t_last_exit - 50.5n) * 1e9
print settle_ns
.endc
.end
