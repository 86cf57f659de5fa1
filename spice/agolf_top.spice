.subckt agolf_top VDD VSS INP INN OUTP OUTN VCM TONE TEST_EN D0 D1 D2 D3 D4
+ ATB_EN0 ATB_EN1 ATB_EN2 ATBP ATBN

* FILTER
Xbias VDD VSS ib1 ib2 agolf_bias
Xbq VDD VSS INP INN OUTP OUTN VCM ib1 ib2 D0 D1 D2 D3 D4 cms1 cmc1 cms2 cmc2
+ agolf_biquad

* TEST INPUT
Xtgtone INP TONE TEST_EN VDD VSS agolf_tgate   ; tester's tone onto INP
Xtgvcm  INN VCM TEST_EN VDD VSS agolf_tgate    ; INN held at VCM in test mode

* TEST BUS
Xatb VDD VSS ATBP ATBN OUTP OUTN cms1 cmc1 cms2 cmc2 ATB_EN0 ATB_EN1 ATB_EN2
+ agolf_atbmux

* WIRE LOADS
Xwib1 ib1 VSS cparasitic c=60f   ; 300 um bias line to A1
Xwib2 ib2 VSS cparasitic c=60f
Xwtst TEST_EN VSS cparasitic c=20f
.ends agolf_top
