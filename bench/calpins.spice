* AMITA bench calibration pins: CLK and CAL drive, CAL_DONE load

* CLK stopped and CAL low unless a bench runs a calibration
* A stopped clock keeps its first edge a second away, so it adds no time step.
.param clk_on=0 clk_at=1 clk_period=1 cal_at=1 cal_end=0
VCLK vclk 0 pulse(0 {vdd * clk_on} {clk_at} 1n 1n {clk_period / 2 - 1n} {clk_period})
VCAL vcal 0 pwl(0 0 {cal_at} 0 {cal_at + 1n} {vdd * cal_end})
RCLK vclk clk 1k
RCAL vcal cal 1k
CDN  cal_done 0 20f
