* AMITA photodiode bench model

* 1 pF junction, dark current with its shot noise, photocurrent with 1 ns edges.
* The dark diode follows a generation law (EG = 0.56 eV, XTI = 1.5), so
* 1 nA at 27 C grows to about 0.3 uA at 125 C. Its capacitance is the deck
* parameter cpd, so that a row can sweep it.
.param cpd=1p

.subckt photodiode K A iph0=0 iph1=0 delay=20n width=1 edge=1n acmag=0
CPD   K A {cpd}
DDARK A K dark
IPH   K A dc {iph0} ac {acmag} pulse({iph0} {iph1} {delay} {edge} {edge} {width} 1)
.model dark d is=1n n=1 eg=0.56 xti=1.5 tnom=27
.ends photodiode
