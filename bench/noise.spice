* AMITA noise: input-referred rms noise, 10 kHz to 60 MHz

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice

XDUT in out ref ibias trim0 trim1 trim2 alc pd vdd 0 amita
* a DC photocurrent idc, whose own shot noise the ideal source leaves out
.param idc=0
XPD  in 0 photodiode iph0={idc} acmag=1

.control
* transimpedance at 1 MHz
ac dec 40 1e4 6e7
let zt = mag(v(out) - v(ref))
meas ac zt_1meg_ohm find zt at=1e6
* output noise, photocurrent as input
noise v(out,ref) i.xpd.iph dec 40 1e4 6e7
* input-referred density in A/rtHz, point by point since ac and noise share one grid
setplot noise1
let in_density = onoise_spectrum / ac1.zt
wrdata noise.txt in_density
setplot noise2
let in_rms_na = onoise_total / ac1.zt_1meg_ohm * 1e9
print in_rms_na
.endc
.end
