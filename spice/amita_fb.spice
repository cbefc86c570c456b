* AMITA feedback network, Rf in parallel with Cf

.subckt amita_fb OUT IN VSS
XRF OUT IN VSS rppd w=1u l=38.5u b=0      ; 10 kOhm at typical, 8.9 to 11.2 kOhm over the corners
XCF OUT IN cap_cmim w=12.4u l=12.4u       ; 0.23 pF, tuned for 1 dB of peaking at slow_lowrc
.ends amita_fb
