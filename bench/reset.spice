* AMITA reset: the power-on reset over a supply ramp

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/calpins.spice

* supply ramped in {ramp}, the bench current present from the start or ramped with it
.param ramp=1u ibias_ramp=0
.param stop={ramp + 1.2m}
VDD  vdd 0 pwl(0 0 {ramp} {vdd})
IB   vdd ibias pwl(0 {10u * (1 - ibias_ramp)} {ramp} 10u)
RB   vdd ibias 10meg
VT2  t2 0 pwl(0 0 {ramp} {vdd})
VT1  t1 0 0
VT0  t0 0 0
RT2  t2 trim2 1k
RT1  t1 trim1 1k
RT0  t0 trim0 1k
VALC valc 0 0
VPD  vpd 0 0
RALC valc alc 1k
RPD  vpd pd 1k
CLO  out 0 1p
CLR  ref 0 1p

* the ramp's length and the run's end as levels, for the measures below
VRAMP ramp_s 0 {ramp}
VSTOP stop_s 0 {stop}

XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode

.tran 1n {stop} 0 1u

.control
save vdd xdut.rst ramp_s stop_s
run
meas tran ramp_end find v(ramp_s) at=0
meas tran stop_end find v(stop_s) at=0
meas tran vdd_final find v(vdd) at=stop_end

* RST high while the supply is above 0.7 of its final value
let asserted = (v(xdut.rst) gt v(vdd) / 2) and (v(vdd) gt 0.7 * vdd_final)
meas tran high_s integ asserted from=0 to=stop_end
let high_us = high_s * 1e6
print high_us

* the last instant with RST high, from the ramp's end
let released = time * (v(xdut.rst) gt v(vdd) / 2)
let release_us = (vecmax(released) - ramp_end) * 1e6
print release_us
.endc
.end
