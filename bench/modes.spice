* AMITA modes: supply current at dark with ALC low, with ALC high and in power-down

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice

XDUT in out ref ibias trim0 trim1 trim2 alc pd vdd 0 amita
XPD  in 0 photodiode

.control
* Each mode starts from its own operating point and is measured late in a transient,
* less the bench current, which power-down shunts to VSS.
* Vectors made after an analysis belong to its plot, so the results are made here first.
save vdd vdd#branch @rb[i] @ib[current]
let supply = 0
let i_low = 0
let i_alc = 0
let i_pd = 0
let high = vector(4)

tran 10n 20u
let idut = -vdd#branch - @rb[i] - @ib[current]
meas tran current avg idut from=15u to=20u
let i_low = current
let supply = v(vdd)[0]

alter @valc[dc] = supply
tran 10n 20u
let idut = -vdd#branch - @rb[i] - @ib[current]
meas tran current avg idut from=15u to=20u
let i_alc = current

alter @valc[dc] = 0
let high[1] = supply
let high[2] = 1
let high[3] = supply
alter @vpd[pwl] = high
tran 10n 20u
let idut = -vdd#branch - @rb[i] - @ib[current]
meas tran current avg idut from=15u to=20u
let i_pd = current

let low_ma = i_low * 1e3
let alc_extra_ua = (i_alc - i_low) * 1e6
let pd_ua = i_pd * 1e6
print low_ma alc_extra_ua pd_ua
.endc
.end
