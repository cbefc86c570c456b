* AMITA pulse: whole circuit over a 10 uA photocurrent pulse

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
* pulse on a DC photocurrent idc
.param idc=0
XPD  in 0 photodiode iph0={idc} iph1={idc + 10u} delay=200n width=1u edge=1n

.control
save out ref
tran 1n 1.5u 0 1n
let vo = v(out) - v(ref)
* levels before and late
meas tran v_base avg vo from=100n to=200n
meas tran v_top avg vo from=1.1u to=1.2u
let zt_dbohm = 20 * log10((v_top - v_base) / 10u)
print zt_dbohm
.endc
.end
