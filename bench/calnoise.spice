* AMITA calibration noise: OUT minus REF over 1 kHz to 2 GHz, and the periods a bit that it asks for

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode acmag=1

.control
noise v(out,ref) i.xpd.iph dec 20 1e3 2e9
setplot noise2
let y1_uv = onoise_total * 1e6
print y1_uv
.endc
.end
