* AMITA droop: servo on, the top of a 2 us, 10 uA pulse from dark

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/blocks.spice
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/calpins.spice

.param alc=1
XDUT in out ref ibias trim0 trim1 trim2 alc pd clk cal cal_done vdd 0 amita
XPD  in 0 photodiode iph0=0 iph1=10u delay=1u width=2u edge=1n

.control
save out ref
tran 1n 3.5u 0 1n
let vo = v(out) - v(ref)

* the top just after its 1% settling, and at the falling edge
meas tran v_base avg vo from=0.5u to=1u
meas tran v_early avg vo from=1.1u to=1.2u
meas tran v_late avg vo from=2.95u to=3u
let droop_pct = (v_early - v_late) / (v_early - v_base) * 100
print droop_pct
.endc
.end
