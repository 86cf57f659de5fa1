.subckt agolf_opamp VDD VSS INP INN OUTP OUTN VCM IBIAS CMS CMI CMC LCS LCG

* BIAS
XMpb IBIAS IBIAS VDD VDD sg13_lv_pmos w=16u l=1u ng=2 as=4.08p ad=4.08p ps=25.02u pd=25.02u   ; IBIAS diode, Vsg 0.46 V at 10 uA (tt)
XMtail TAIL IBIAS VDD VDD sg13_lv_pmos w=192u l=1u ng=24 as=34p ad=34p ps=208.5u pd=208.5u   ; 12 x IBIAS, 122 uA at tt, Vsd 0.33 V at ss_cold with the input CM at 0.38 V

* INPUT PAIR
XMinp X1P INP TAIL TAIL sg13_lv_pmos w=400u l=0.5u ng=40 as=69.7p ad=69.7p ps=423.9u pd=423.9u   ; 200 um2 for 1/f, gm 1.28 mS at ss_hot
XMinn X1N INN TAIL TAIL sg13_lv_pmos w=400u l=0.5u ng=40 as=69.7p ad=69.7p ps=423.9u pd=423.9u

* FIRST-STAGE LOADS
XMl1p X1P LCG VSS VSS sg13_lv_nmos w=60u l=4u ng=6 as=11.9p ad=11.9p ps=72.38u pd=72.38u   ; 240 um2 for 1/f, gm_n/gm_p 0.46 at tt
XMl1n X1N LCG VSS VSS sg13_lv_nmos w=60u l=4u ng=6 as=11.9p ad=11.9p ps=72.38u pd=72.38u
XMx1p X1P X1N VSS VSS sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; cancels 76% of the device gds at X1, +11 dB at tt
XMx1n X1N X1P VSS VSS sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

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
XMp2p OUTP PB2 VDD VDD sg13_lv_pmos w=416u l=1u ng=52 as=72.08p ad=72.08p ps=442u pd=442u   ; 285 uA at tt, 74 uA at ss_cold
XMp2n OUTN PB2 VDD VDD sg13_lv_pmos w=416u l=1u ng=52 as=72.08p ad=72.08p ps=442u pd=442u
XMd2p OUTP X1P VSS VSS sg13_lv_nmos w=72u l=0.5u ng=8 as=13.77p ad=13.77p ps=84.06u pd=84.06u   ; gm2 3.1 mS at tt, Vov 0.088 V at ss_hot
XMd2n OUTN X1N VSS VSS sg13_lv_nmos w=72u l=0.5u ng=8 as=13.77p ad=13.77p ps=84.06u pd=84.06u
XMc2p OUTP CMC VSS VSS sg13_lv_nmos w=24u l=1u ng=2 as=6.12p ad=6.12p ps=37.02u pd=37.02u   ; 29 to 110 uA over the corners, pulls the outputs to 0.04 V or less alone
XMc2n OUTN CMC VSS VSS sg13_lv_nmos w=24u l=1u ng=2 as=6.12p ad=6.12p ps=37.02u pd=37.02u

* The second-stage loads copy a replica of the driver, not IBIAS, so the load
* current follows the L = 0.5 um driver at every corner and the CMFB device takes the rest.
* The replica takes one of the drivers' 9/0.5 um fingers and six of the loads' 8/1 um
* fingers, drawn in their rows, which holds the second stage near 285 uA a side at tt.
XMr2 PB2 LCS VSS VSS sg13_lv_nmos w=9u l=0.5u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u   ; 1/8 of XMd2, 32 uA at tt
XMpr2 PB2 PB2 VDD VDD sg13_lv_pmos w=48u l=1u ng=6 as=9.52p ad=9.52p ps=58.38u pd=58.38u   ; each load 1.47 x its driver at tt, 1.32 to 1.65 over the corners

* COMPENSATION
XCcp1 ZP OUTP cap_cmim w=28.85u l=28.85u   ; 2.5 pF in two plates, GBW 75 MHz at ss_hot
XCcp2 ZP OUTP cap_cmim w=28.85u l=28.85u
XCcn1 ZN OUTN cap_cmim w=28.85u l=28.85u
XCcn2 ZN OUTN cap_cmim w=28.85u l=28.85u
XRzp X1P ZP VSS rppd w=2u l=9u b=0   ; 1.2 kohm, zero at 73 MHz, A2 PM 63 deg at ss_cold
XRzn X1N ZN VSS rppd w=2u l=9u b=0

* OUTPUT COMMON MODE
XRavp OUTP CMS VSS rppd w=0.5u l=194u b=0   ; 100 kohm, 10 uS against a 210 uS load
XRavn OUTN CMS VSS rppd w=0.5u l=194u b=0
XCavp OUTP CMS cap_cmim w=22u l=22u   ; 0.73 pF lead, output CM loop 66 deg at ss_cold
XCavn OUTN CMS cap_cmim w=22u l=22u
XMeat EAT IBIAS VDD VDD sg13_lv_pmos w=32u l=1u ng=4 as=6.8p ad=6.8p ps=41.7u pd=41.7u   ; error-amp tail, 2 x IBIAS
XMeai EAD CMI EAT EAT sg13_lv_pmos w=40u l=1u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u   ; near weak inversion, tail Vsd 0.38 V at ss_cold
XMear CMC VCM EAT EAT sg13_lv_pmos w=40u l=1u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u
XMead EAD EAD VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; L = 1 um keeps the CMC pole high
XMeao CMC EAD VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends agolf_opamp
