* AMITA bench fixture: supply, bench current, trim code, mode pins, next-stage loads

* held trim code, TRIM2 the most significant bit
.param trim=4
.param code2={floor(trim / 4)}
.param code1={floor(trim / 2) - 2 * floor(trim / 4)}
.param code0={trim - 2 * floor(trim / 2)}

* next-stage load on OUT, swept by the _loads rows
.param cload=1p

VDD  vdd 0 {vdd}
IB   vdd ibias 10u
RB   vdd ibias 10meg
VT2  t2 0 {vdd * code2}
VT1  t1 0 {vdd * code1}
VT0  t0 0 {vdd * code0}
RT2  t2 trim2 1k
RT1  t1 trim1 1k
RT0  t0 trim0 1k

* mode pins, both low for the specification's rows
* ALC and PD can step to alc_end and pd_end at alc_at and pd_at, for the wake-up and modes benches.
.param alc=0 alc_end={alc} alc_at=1
.param pd=0 pd_end={pd} pd_at=1
VALC valc 0 pwl(0 {vdd * alc} {alc_at} {vdd * alc} {alc_at + 1n} {vdd * alc_end})
VPD  vpd 0 pwl(0 {vdd * pd} {pd_at} {vdd * pd} {pd_at + 1n} {vdd * pd_end})
RALC valc alc 1k
RPD  vpd pd 1k

CLO  out 0 {cload}
CLR  ref 0 1p
