* AMITA supply: idle current into the supply pin, from a transient

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode

.control
save vdd#branch @rb[i] @ib[current]
tran 10n 20u
* less the IBIAS source
let idut = -vdd#branch - @rb[i] - @ib[current]
meas tran i_pin avg idut from=15u to=20u
let idd_ma = i_pin * 1e3
print idd_ma
.endc
.end
