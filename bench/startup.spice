* AMITA startup: supply ramp to a settled output

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice

* ramped supply, bias and trim, CLK stopped
VDD  vdd 0 pwl(0 0 1u {vdd})
IB   vdd ibias pwl(0 0 1u 10u)
RB   vdd ibias 10meg
VT2  t2 0 pwl(0 0 1u {vdd})
VT1  t1 0 0
VT0  t0 0 0
RT2  t2 trim2 1k
RT1  t1 trim1 1k
RT0  t0 trim0 1k
VALC valc 0 0
VPD  vpd 0 0
RALC valc alc 1k
RPD  vpd pd 1k
VCLK vclk 0 0
VCAL vcal 0 0
RCLK vclk clk 1k
RCAL vcal cal 1k
CDN  cal_done 0 20f
CLO  out 0 1p
CLR  ref 0 1p

XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode

.control
save out ref
tran 10n 40u 0 10n
* final values
meas tran out_final avg v(out) from=35u to=40u
meas tran ref_final avg v(ref) from=35u to=40u
* 5 mV bands
let err_out = abs(v(out) - out_final) - 5m
let err_ref = abs(v(ref) - ref_final) - 5m
meas tran t_out when err_out=0 cross=last
meas tran t_ref when err_ref=0 cross=last
* later of the two
let settle_us = (t_out + t_ref + abs(t_out - t_ref)) / 2 * 1e6
print settle_us
.endc
.end
