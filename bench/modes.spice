* AMITA modes: supply current at dark with ALC high, with ALC low and in power-down

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

* ALC high from the operating point, ALC low from 20 us, PD high from 40 us
.param alc=1 alc_end=0 alc_at=20u pd=0 pd_end=1 pd_at=40u
XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode

.control
* One transient, since the calibration logic runs in the first analysis of a run.
* Each mode is measured late in its own 20 us, less the bench current, which
* power-down shunts to VSS.
save vdd#branch @rb[i] @ib[current]
tran 10n 60u
let idut = -vdd#branch - @rb[i] - @ib[current]
meas tran i_alc avg idut from=15u to=20u
meas tran i_low avg idut from=35u to=40u
meas tran i_pd avg idut from=55u to=60u

let low_ma = i_low * 1e3
let alc_extra_ua = (i_alc - i_low) * 1e6
let pd_ua = i_pd * 1e6
print low_ma alc_extra_ua pd_ua
.endc
.end
