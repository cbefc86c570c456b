* AMITA bench fixture: supply, bench current, trim code 4, next-stage loads

VDD  vdd 0 {vdd}
IB   vdd ibias 10u
RB   vdd ibias 10meg
VT2  t2 0 {vdd}
VT1  t1 0 0
VT0  t0 0 0
RT2  t2 trim2 1k
RT1  t1 trim1 1k
RT0  t0 trim0 1k
CLO  out 0 1p
CLR  ref 0 1p
