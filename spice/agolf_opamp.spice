.subckt agolf_opamp VDD VSS INP INN OUTP OUTN VCM IBIAS CMS CMI CMC LCS LCG

* BIAS
* XMpb is the reference of the tail, the error amplifier's tail and the
* second-stage loads, so every current of the op-amp is a ratio of IBIAS.
XMpb IBIAS IBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u   ; IBIAS diode, two 8/1 um fingers
XMtail TAIL IBIAS VDD VDD sg13_lv_pmos w=192u l=1u ng=24 as=34p ad=34p ps=208.5u pd=208.5u   ; 12 x IBIAS

* INPUT PAIR
XMinp X1P INP TAIL TAIL sg13_lv_pmos w=400u l=0.7u ng=40 as=69.7p ad=69.7p ps=423.9u pd=423.9u   ; 280 um2 for 1/f, weak inversion
XMinn X1N INN TAIL TAIL sg13_lv_pmos w=400u l=0.7u ng=40 as=69.7p ad=69.7p ps=423.9u pd=423.9u

* FIRST-STAGE LOADS
* Loads and cross-coupled pair stand on VS1, which XMr1 holds for the tail
* current. VS1 carries common mode only.
XMl1p X1P LCG VS1 VSS sg13_lv_nmos w=120u l=4u ng=12 as=21.3p ad=21.3p ps=132.4u pd=132.4u   ; 480 um2 for 1/f, Vgs below the drivers' by VS1
XMl1n X1N LCG VS1 VSS sg13_lv_nmos w=120u l=4u ng=12 as=21.3p ad=21.3p ps=132.4u pd=132.4u
XMx1p X1P X1N VS1 VSS sg13_lv_nmos w=5.1u l=4u ng=1 as=1.73p ad=1.73p ps=10.88u pd=10.88u   ; cancels most of the gds at X1, widest short of full cancellation at ss_cold
XMx1n X1N X1P VS1 VSS sg13_lv_nmos w=5.1u l=4u ng=1 as=1.73p ad=1.73p ps=10.88u pd=10.88u

* DRIVER REPLICA
* Five of the drivers' 9/0.5 um fingers carry the tail current with their gate
* on the first stage's CM, so X1 settles at the drivers' gate voltage for that
* current density and the drivers follow IBIAS instead of the threshold of the
* L = 4 um loads.
XMr1 VS1 LCG VSS VSS sg13_lv_nmos w=45u l=0.5u ng=5 as=8.42p ad=8.42p ps=54u pd=54u   ; VS1 0.06 to 0.08 V

* FIRST-STAGE COMMON MODE
XRc1p1 X1P RC1P1 VSS rppd w=0.5u l=243u b=0   ; 500 kohm a side in four bars, 2 uS load
XRc1p2 RC1P1 RC1P2 VSS rppd w=0.5u l=243u b=0
XRc1p3 RC1P2 RC1P3 VSS rppd w=0.5u l=243u b=0
XRc1p4 RC1P3 LCS VSS rppd w=0.5u l=243u b=0
XRc1n1 X1N RC1N1 VSS rppd w=0.5u l=243u b=0
XRc1n2 RC1N1 RC1N2 VSS rppd w=0.5u l=243u b=0
XRc1n3 RC1N2 RC1N3 VSS rppd w=0.5u l=243u b=0
XRc1n4 RC1N3 LCS VSS rppd w=0.5u l=243u b=0
XCf1p X1P LCS cap_cmim w=10u l=10u   ; 0.15 pF feed-forward, lead in the local CM loop
XCf1n X1N LCS cap_cmim w=10u l=10u

* SECOND STAGE
XMp2p OUTP IBIAS VDD VDD sg13_lv_pmos w=416u l=1u ng=52 as=72.08p ad=72.08p ps=442u pd=442u   ; 26 x IBIAS, 52 fingers of XMpb's size
XMp2n OUTN IBIAS VDD VDD sg13_lv_pmos w=416u l=1u ng=52 as=72.08p ad=72.08p ps=442u pd=442u
XMd2p OUTP X1P VSS VSS sg13_lv_nmos w=54u l=0.5u ng=6 as=10.4p ad=10.4p ps=63u pd=63u   ; six fingers against XMr1's five
XMd2n OUTN X1N VSS VSS sg13_lv_nmos w=54u l=0.5u ng=6 as=10.4p ad=10.4p ps=63u pd=63u
XMc2p OUTP CMC VSS VSS sg13_lv_nmos w=12u l=1u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u   ; takes the load's current less the driver's
XMc2n OUTN CMC VSS VSS sg13_lv_nmos w=12u l=1u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u

* COMPENSATION
XCcp1 ZP OUTP cap_cmim w=28u l=28u   ; 2.36 pF in two plates
XCcp2 ZP OUTP cap_cmim w=28u l=28u
XCcn1 ZN OUTN cap_cmim w=28u l=28u
XCcn2 ZN OUTN cap_cmim w=28u l=28u
XRzp X1P ZP VSS rppd w=2u l=9.5u b=0   ; 1.25 kohm, its zero near the unity-gain frequency
XRzn X1N ZN VSS rppd w=2u l=9.5u b=0

* OUTPUT COMMON MODE
XRavp OUTP CMS VSS rppd w=0.5u l=194u b=0   ; 100 kohm, 10 uS against a 210 uS load
XRavn OUTN CMS VSS rppd w=0.5u l=194u b=0
XCavp OUTP CMS cap_cmim w=22u l=22u   ; 0.73 pF lead in the output CM loop
XCavn OUTN CMS cap_cmim w=22u l=22u
XMeat EAT IBIAS VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u   ; error-amp tail, 2 x IBIAS
XMeai EAD CMI EAT EAT sg13_lv_pmos w=40u l=1u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u   ; near weak inversion, tail Vsd 0.38 V at ss_cold
XMear CMC VCM EAT EAT sg13_lv_pmos w=40u l=1u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
XMead EAD EAD VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; L = 1 um keeps the CMC pole high
XMeao CMC EAD VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends agolf_opamp
