.subckt agolf_biquad VDD VSS INP INN OUTP OUTN VCM IB1 IB2 D0 D1 D2 D3 D4
+ CMS1 CMC1 CMS2 CMC2

* INTEGRATOR 1
XRinp INP vg1n VSS rppd w=2u l=38.42u b=0   ; 5.00 kohm, gain R3/Rin = 2
XRinn INN vg1p VSS rppd w=2u l=38.42u b=0
XRqp v1p vg1n VSS rppd w=4u l=108.84u b=0   ; 7.07 kohm for Q = 0.707, 4 um wide so that I and Q match
XRqn v1n vg1p VSS rppd w=4u l=108.84u b=0
XC1p v1p vg1n D0 D1 D2 D3 D4 VDD VSS agolf_capbank
XC1n v1n vg1p D0 D1 D2 D3 D4 VDD VSS agolf_capbank
XR3p OUTN vg1n VSS rppd w=4u l=154.05u b=0   ; 10.0 kohm, crossed for the loop's sign, 4 um wide as RQ
XR3n OUTP vg1p VSS rppd w=4u l=154.05u b=0
XA1 VDD VSS a1inp a1inn v1p v1n VCM IB1 CMS1 a1cmi CMC1 a1lcs a1lcg agolf_opamp

* INTEGRATOR 2
XR2p v1p vg2n VSS rppd w=4u l=154.05u b=0   ; 10.0 kohm, 4 um wide as RQ
XR2n v1n vg2p VSS rppd w=4u l=154.05u b=0
XC2p OUTP vg2n D0 D1 D2 D3 D4 VDD VSS agolf_capbank
XC2n OUTN vg2p D0 D1 D2 D3 D4 VDD VSS agolf_capbank
XA2 VDD VSS a2inp a2inn OUTP OUTN VCM IB2 CMS2 a2cmi CMC2 a2lcs a2lcg agolf_opamp

* LOOP-BREAK PROBES
* Each probe is a 0 V source in series and a 0 A source into the amplifier side,
* dc 0 and ac 0, so it is a wire in every analysis until the stb deck drives it.
Vpd1n a1inn vg1n dc 0 ac 0   ; A1 differential loop
Ipd1n 0 a1inn dc 0 ac 0
Vpd1p a1inp vg1p dc 0 ac 0
Ipd1p 0 a1inp dc 0 ac 0
Vpd2n a2inn vg2n dc 0 ac 0   ; A2 differential loop
Ipd2n 0 a2inn dc 0 ac 0
Vpd2p a2inp vg2p dc 0 ac 0
Ipd2p 0 a2inp dc 0 ac 0
Vpc1 a1cmi CMS1 dc 0 ac 0   ; A1 output CM loop, CMS to CMI
Ipc1 0 a1cmi dc 0 ac 0
Vpc2 a2cmi CMS2 dc 0 ac 0   ; A2 output CM loop
Ipc2 0 a2cmi dc 0 ac 0
Vpl1 a1lcg a1lcs dc 0 ac 0   ; A1 first-stage CM loop, LCS to LCG
Ipl1 0 a1lcg dc 0 ac 0
Vpl2 a2lcg a2lcs dc 0 ac 0   ; A2 first-stage CM loop
Ipl2 0 a2lcg dc 0 ac 0

* WIRE LOADS
Xwvg1n vg1n VSS cparasitic c=30f   ; 150 um of Metal2 where Rin, RQ, R3 and C1 meet
Xwvg1p vg1p VSS cparasitic c=30f
Xwvg2n vg2n VSS cparasitic c=25f
Xwvg2p vg2p VSS cparasitic c=25f
Xwv1p v1p VSS cparasitic c=40f
Xwv1n v1n VSS cparasitic c=40f
Xwop OUTP VSS cparasitic c=50f
Xwon OUTN VSS cparasitic c=50f
.ends agolf_biquad
