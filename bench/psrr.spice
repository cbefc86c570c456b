* AMITA psrr: supply rejection of OUT against REF

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode

.control
* ripple on the fixture's supply alone
alter @vdd[acmag] = 1
ac dec 50 1e4 1e9
* rejection as supply ripple over the ripple left on OUT against REF, so higher is better
let psrr = -db(v(out) - v(ref))
meas ac psrr_1mhz_db find psrr at=1e6
meas ac psrr_10mhz_db find psrr at=1e7
.endc
.end
