* AMITA ac: closed-loop transimpedance, bandwidth and peaking

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode acmag=1

.control
ac dec 50 1e4 1e9
wrdata zt.txt v(out) - v(ref)
let zt = db(v(out) - v(ref))
meas ac zt_dbohm find zt at=1e6
meas ac zt_max max zt
let edge = zt_dbohm - 3
meas ac bw when zt=edge fall=last
let bw_mhz = bw/1e6
let peaking_db = zt_max - zt_dbohm
print bw_mhz peaking_db
.endc
.end
