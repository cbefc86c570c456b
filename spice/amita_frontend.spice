* AMITA front end as drawn in the macro, without the calibration, which is not drawn yet

.subckt amita IN OUT REF IBIAS TRIM0 TRIM1 TRIM2 ALC PD VDD VSS
Xamp     IN OUT N2 VB1 VB3 VDD VSS amita_amp
Xfb      OUT IN VSS amita_fb
Xbias    IBIAS REF TRIM0 TRIM1 TRIM2 ALC PD VB1 VB3 N2 VNS EN RST VDD VSS amita_bias
Xreplica REF VB3 VDD VSS amita_replica
Xservo   IN OUT REF VNS EN PD VSS VDD VSS amita_servo
.ends amita
