* AMITA loop: phase margin by double injection at the amplifier input

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/spice/amita_calsrc.spice
.include $ROOT/spice/amita_slope.spice

* blocks as amita.spice wires them
XAMP     in out n2 vb1 vb3 vdd 0 amita_amp
XFB      out fbx 0 amita_fb
XBIAS    ibias ref trim0 trim1 trim2 alc pd vb1 vb3 n2 vns en rst vdd 0 amita_bias
XREPLICA ref vb3 vdd 0 amita_replica
XSERVO   in out ref vns en pd 0 vdd 0 amita_servo
XCALSRC  in ibias 0 0 vdd 0 amita_calsrc
XSLOPE   out ref ibias 0 0 0 0 0 0 cmp vdd 0 amita_slope
XPD      in 0 photodiode

* injection at the break
VINJ in fbx dc 0 ac 1
IINJ 0 in dc 0 ac 0

.control
* voltage injection
ac dec 50 1e3 1e10
let tv = -v(fbx) / v(in)
* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1e3 1e10
let ti = i(vinj) / (1 - i(vinj))
* combined loop gain
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac t_low find tmag at=1e3
meas ac f_unity when tmag=1 fall=last
meas ac ph_unity find tph when tmag=1 fall=last
let pm_deg = 180 + ph_unity
print pm_deg
.endc
.end
