* AMITA noise: input-referred rms noise, 10 kHz to 60 MHz

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
* a DC photocurrent idc, whose own shot noise the ideal source leaves out
.param idc=0
XPD  in 0 photodiode iph0={idc} acmag=1

.control
* One analysis only, since the calibration logic runs in the first analysis of a run.
* The transimpedance is the output density over the input-referred one.
noise v(out,ref) i.xpd.iph dec 40 1e4 6e7
setplot noise1
let zt = onoise_spectrum / inoise_spectrum
* meas takes no noise plot, and 1 MHz is a point of the grid
let at_1meg = abs(frequency - 1e6) lt 1e3
let zt_1meg_ohm = vecmax(zt * at_1meg)
wrdata noise.txt inoise_spectrum
setplot noise2
let in_rms_na = onoise_total / noise1.zt_1meg_ohm * 1e9
print in_rms_na
.endc
.end
