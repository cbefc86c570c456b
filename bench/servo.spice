* AMITA servo: loop gain of the ambient-light servo, from the transimpedance below 100 kHz

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

* servo on, on a DC photocurrent idc
.param alc=1
.param idc=0
XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode iph0={idc} acmag=1

.control
ac dec 40 10 2e5
wrdata servo.txt v(out) - v(ref)

* The main loop is flat here, so the servo's loop gain is T = Z0 / Z - 1 with Z0 at 100 kHz.
let z = v(out) - v(ref)
let zmag = mag(z)
meas ac z0 find zmag at=1e5
let t = z0 / z - 1
let tmag = mag(t)
let tphase = 180 / pi * cph(t)
meas ac f_unity when tmag=1 fall=1
meas ac phase_unity find tphase when tmag=1 fall=1
let fu_khz = f_unity / 1e3
let pm_deg = 180 + phase_unity

* lamp flicker at 100 Hz against the flat band, and the servo's own peak
meas ac z100 find zmag at=100
meas ac zpeak max zmag
let rej100_db = 20 * log10(z0 / z100)
let peak_db = 20 * log10(zpeak / z0)
print fu_khz pm_deg rej100_db peak_db
.endc
.end
