* AMITA openloop: amplifier DC gain, loop opened at DC, loads kept

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/spice/amita_calsrc.spice
.include $ROOT/spice/amita_slope.spice

* blocks as amita.spice wires them
XAMP     in out n2 vb1 vb3 vdd 0 amita_amp
XFB      out fb 0 amita_fb
XBIAS    ibias ref trim0 trim1 trim2 alc pd vb1 vb3 n2 vns en rst vdd 0 amita_bias
XREPLICA ref vb3 vdd 0 amita_replica
XSERVO   in out ref vns en pd 0 vdd 0 amita_servo
XCALSRC  in ibias 0 0 vdd 0 amita_calsrc
XSLOPE   out ref ibias 0 0 0 0 0 0 cmp vdd 0 amita_slope
XPD      in 0 photodiode

* loop closed at DC only
LDC  fb in 1e6
CDC  fb 0 1
* AC drive into IN
VAC  drv 0 dc 0 ac 1
RAC  drv drvr 50
CAC  drvr in 1

.control
ac dec 20 0.1 1e9
wrdata openloop.txt v(out) / v(in)
let a = db(v(out) / v(in))
meas ac gain_db find a at=10
meas ac a_100hz find a at=100
let droop_db = gain_db - a_100hz
print droop_db
meas ac f_3db when a=gain_db-3 fall=1
* order reduction: gain times frequency above the dominant pole
let gbw = mag(v(out) / v(in)) * frequency
meas ac gbw_max max gbw from=3e6 to=3e8
meas ac gbw_min min gbw from=3e6 to=3e8
let gbw_spread_pct = (gbw_max / gbw_min - 1) * 100
let phase = 180 / pi * cph(-v(out) / v(in))
meas ac phase_max max phase from=3e6 to=3e8
meas ac phase_min min phase from=3e6 to=3e8
print gbw_spread_pct
.endc
.end
