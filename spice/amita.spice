* AMITA photodiode transimpedance front end

.subckt amita IN OUT REF IBIAS TRIM0 TRIM1 TRIM2 ALC PD CLK CAL CAL_DONE VDD VSS
Xamp     IN OUT N2 VB1 VB3 VDD VSS amita_amp
Xfb      OUT IN VSS amita_fb
Xbias    IBIAS REF T0 T1 T2 ALC PD VB1 VB3 N2 VNS EN RST VDD VSS amita_bias
Xreplica REF VB3 VDD VSS amita_replica
Xservo   IN OUT REF VNS EN PD HOLD VDD VSS amita_servo

* dipole calibration
Xcalsrc  IN IBIAS SINK ACTIVE VDD VSS amita_calsrc
Xslope   OUT REF IBIAS ACTIVE AZ INTEG FLIP CLEAR STROBE CMP VDD VSS amita_slope
Xcalmux  TRIM0 TRIM1 TRIM2 CODE0 CODE1 CODE2 SEL DONE T0 T1 T2 CAL_DONE VDD VSS amita_calmux

* calibration logic, simulated by Icarus through d_cosim
* d_cosim gives logic 0 in an operating point and in every analysis after the first of a
* run, so every output of the logic idles low and a bench sees the reset state.
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/amita_cal.vvp"]
.model cal_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model cal_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Ainputs  [CLK RST CAL CMP] [clk_d rst_d cal_d cmp_d] cal_in
Alogic   [clk_d rst_d cal_d cmp_d]
+        [active_d sink_d az_d integ_d flip_d clear_d strobe_d hold_d sel_d code2_d code1_d code0_d done_d] cal_logic
Aoutputs [active_d sink_d az_d integ_d flip_d clear_d strobe_d hold_d sel_d code2_d code1_d code0_d done_d]
+        [ACTIVE SINK AZ INTEG FLIP CLEAR STROBE HOLD SEL CODE2 CODE1 CODE0 DONE] cal_out
.ends amita
