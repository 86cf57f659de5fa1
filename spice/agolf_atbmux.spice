.subckt agolf_atbmux VDD VSS ATBP ATBN OUTP OUTN CMS1 CMC1 CMS2 CMC2 EN0 EN1 EN2

* FILTER OUTPUT
XRop OUTP rop VSS rppd w=2u l=3.6u b=0   ; 0.5 kohm keeps the pad's 10 pF off A2 near its crossover
XTgop rop ATBP EN0 VDD VSS agolf_tgate
XRon OUTN ron VSS rppd w=2u l=3.6u b=0
XTgon ron ATBN EN0 VDD VSS agolf_tgate

* A1 COMMON MODE
* CMS and CMC reach their tgates only through long rppd strings, so the tester's
* 10 pF and 1 Mohm sit behind them and never load an in-loop node directly.
XRcms1_1 CMS1 rs1_1 VSS rppd w=0.5u l=115u b=0   ; 234 kohm in four bars, 209 kohm at ff_cold
XRcms1_2 rs1_1 rs1_2 VSS rppd w=0.5u l=115u b=0
XRcms1_3 rs1_2 rs1_3 VSS rppd w=0.5u l=115u b=0
XRcms1_4 rs1_3 rs1 VSS rppd w=0.5u l=115u b=0
XRcmc1_1 CMC1 rc1_1 VSS rppd w=0.5u l=225u b=0   ; 1.14 Mohm in ten bars, 1.02 Mohm at ff_cold
XRcmc1_2 rc1_1 rc1_2 VSS rppd w=0.5u l=225u b=0
XRcmc1_3 rc1_2 rc1_3 VSS rppd w=0.5u l=225u b=0
XRcmc1_4 rc1_3 rc1_4 VSS rppd w=0.5u l=225u b=0
XRcmc1_5 rc1_4 rc1_5 VSS rppd w=0.5u l=225u b=0
XRcmc1_6 rc1_5 rc1_6 VSS rppd w=0.5u l=225u b=0
XRcmc1_7 rc1_6 rc1_7 VSS rppd w=0.5u l=225u b=0
XRcmc1_8 rc1_7 rc1_8 VSS rppd w=0.5u l=225u b=0
XRcmc1_9 rc1_8 rc1_9 VSS rppd w=0.5u l=225u b=0
XRcmc1_10 rc1_9 rc1 VSS rppd w=0.5u l=225u b=0
XTgs1 rs1 ATBP EN1 VDD VSS agolf_tgate
XTgc1 rc1 ATBN EN1 VDD VSS agolf_tgate

* A2 COMMON MODE
XRcms2_1 CMS2 rs2_1 VSS rppd w=0.5u l=115u b=0
XRcms2_2 rs2_1 rs2_2 VSS rppd w=0.5u l=115u b=0
XRcms2_3 rs2_2 rs2_3 VSS rppd w=0.5u l=115u b=0
XRcms2_4 rs2_3 rs2 VSS rppd w=0.5u l=115u b=0
XRcmc2_1 CMC2 rc2_1 VSS rppd w=0.5u l=225u b=0
XRcmc2_2 rc2_1 rc2_2 VSS rppd w=0.5u l=225u b=0
XRcmc2_3 rc2_2 rc2_3 VSS rppd w=0.5u l=225u b=0
XRcmc2_4 rc2_3 rc2_4 VSS rppd w=0.5u l=225u b=0
XRcmc2_5 rc2_4 rc2_5 VSS rppd w=0.5u l=225u b=0
XRcmc2_6 rc2_5 rc2_6 VSS rppd w=0.5u l=225u b=0
XRcmc2_7 rc2_6 rc2_7 VSS rppd w=0.5u l=225u b=0
XRcmc2_8 rc2_7 rc2_8 VSS rppd w=0.5u l=225u b=0
XRcmc2_9 rc2_8 rc2_9 VSS rppd w=0.5u l=225u b=0
XRcmc2_10 rc2_9 rc2 VSS rppd w=0.5u l=225u b=0
XTgs2 rs2 ATBP EN2 VDD VSS agolf_tgate
XTgc2 rc2 ATBN EN2 VDD VSS agolf_tgate

* WIRE LOADS
XWrop rop VSS cparasitic c=3f   ; estimates until drawn
XWron ron VSS cparasitic c=3f
XWrs1 rs1 VSS cparasitic c=5f
XWrc1 rc1 VSS cparasitic c=5f
XWrs2 rs2 VSS cparasitic c=5f
XWrc2 rc2 VSS cparasitic c=5f
XWbp ATBP VSS cparasitic c=30f
XWbn ATBN VSS cparasitic c=30f
.ends agolf_atbmux
