* AMITA feedback network, Rf in parallel with Cf

.subckt amita_fb OUT IN VSS
XRF OUT IN VSS rppd w=1u l=38.5u b=0      ; 10 kOhm at typical, 8.9 to 11.2 kOhm over the corners
XCF OUT IN cap_cmim w=11.18u l=11.18u     ; about 0.19 pF with the drawn IN-OUT wiring, the bandwidth at slow against the peaking at slow_lowrc
.ends amita_fb
