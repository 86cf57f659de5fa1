.subckt agolf_capbank A B D0 D1 D2 D3 D4 VDD VSS

* FIXED PART
* The fixed part is made of the branches' own unit, so the range and every step are ratios of units.
* The bottom plate faces the switch node, so its substrate capacitance never sits across A-B.
XCf01 A B cap_cmim w=14.79u l=14.79u   ; 34 units, C(0) 0.716 Cnom with the extracted wiring
XCf02 A B cap_cmim w=14.79u l=14.79u
XCf03 A B cap_cmim w=14.79u l=14.79u
XCf04 A B cap_cmim w=14.79u l=14.79u
XCf05 A B cap_cmim w=14.79u l=14.79u
XCf06 A B cap_cmim w=14.79u l=14.79u
XCf07 A B cap_cmim w=14.79u l=14.79u
XCf08 A B cap_cmim w=14.79u l=14.79u
XCf09 A B cap_cmim w=14.79u l=14.79u
XCf10 A B cap_cmim w=14.79u l=14.79u
XCf11 A B cap_cmim w=14.79u l=14.79u
XCf12 A B cap_cmim w=14.79u l=14.79u
XCf13 A B cap_cmim w=14.79u l=14.79u
XCf14 A B cap_cmim w=14.79u l=14.79u
XCf15 A B cap_cmim w=14.79u l=14.79u
XCf16 A B cap_cmim w=14.79u l=14.79u
XCf17 A B cap_cmim w=14.79u l=14.79u
XCf18 A B cap_cmim w=14.79u l=14.79u
XCf19 A B cap_cmim w=14.79u l=14.79u
XCf20 A B cap_cmim w=14.79u l=14.79u
XCf21 A B cap_cmim w=14.79u l=14.79u
XCf22 A B cap_cmim w=14.79u l=14.79u
XCf23 A B cap_cmim w=14.79u l=14.79u
XCf24 A B cap_cmim w=14.79u l=14.79u
XCf25 A B cap_cmim w=14.79u l=14.79u
XCf26 A B cap_cmim w=14.79u l=14.79u
XCf27 A B cap_cmim w=14.79u l=14.79u
XCf28 A B cap_cmim w=14.79u l=14.79u
XCf29 A B cap_cmim w=14.79u l=14.79u
XCf30 A B cap_cmim w=14.79u l=14.79u
XCf31 A B cap_cmim w=14.79u l=14.79u
XCf32 A B cap_cmim w=14.79u l=14.79u
XCf33 A B cap_cmim w=14.79u l=14.79u
XCf34 A B cap_cmim w=14.79u l=14.79u

* BRANCH 0
XCu0_01 A n0 cap_cmim w=14.79u l=14.79u   ; unit Cu 0.330 pF, sized on the extracted range at tt
XMsw0 n0 g0 B VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; Ron*C 0.88 ns at ss_cold
XMi1n0 db0 D0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; the narrowest device the generator draws DRC clean
XMi1p0 db0 D0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n0 g0 db0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; one size for branches 0 to 3, set by branch 3's 8 um switch
XMi2p0 g0 db0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* BRANCH 1
XCu1_01 A n1 cap_cmim w=14.79u l=14.79u
XCu1_02 A n1 cap_cmim w=14.79u l=14.79u
XMsw1 n1 g1 B VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; Ron*C 0.76 ns at ss_cold, width binary from here
XMi1n1 db1 D1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi1p1 db1 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n1 g1 db1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2p1 g1 db1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* BRANCH 2
XCu2_01 A n2 cap_cmim w=14.79u l=14.79u
XCu2_02 A n2 cap_cmim w=14.79u l=14.79u
XCu2_03 A n2 cap_cmim w=14.79u l=14.79u
XCu2_04 A n2 cap_cmim w=14.79u l=14.79u
XMsw2 n2 g2 B VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMi1n2 db2 D2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi1p2 db2 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n2 g2 db2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2p2 g2 db2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* BRANCH 3
XCu3_01 A n3 cap_cmim w=14.79u l=14.79u
XCu3_02 A n3 cap_cmim w=14.79u l=14.79u
XCu3_03 A n3 cap_cmim w=14.79u l=14.79u
XCu3_04 A n3 cap_cmim w=14.79u l=14.79u
XCu3_05 A n3 cap_cmim w=14.79u l=14.79u
XCu3_06 A n3 cap_cmim w=14.79u l=14.79u
XCu3_07 A n3 cap_cmim w=14.79u l=14.79u
XCu3_08 A n3 cap_cmim w=14.79u l=14.79u
XMsw3 n3 g3 B VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XMi1n3 db3 D3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi1p3 db3 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n3 g3 db3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2p3 g3 db3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* BRANCH 4
XCu4_01 A n4 cap_cmim w=14.79u l=14.79u
XCu4_02 A n4 cap_cmim w=14.79u l=14.79u
XCu4_03 A n4 cap_cmim w=14.79u l=14.79u
XCu4_04 A n4 cap_cmim w=14.79u l=14.79u
XCu4_05 A n4 cap_cmim w=14.79u l=14.79u
XCu4_06 A n4 cap_cmim w=14.79u l=14.79u
XCu4_07 A n4 cap_cmim w=14.79u l=14.79u
XCu4_08 A n4 cap_cmim w=14.79u l=14.79u
XCu4_09 A n4 cap_cmim w=14.79u l=14.79u
XCu4_10 A n4 cap_cmim w=14.79u l=14.79u
XCu4_11 A n4 cap_cmim w=14.79u l=14.79u
XCu4_12 A n4 cap_cmim w=14.79u l=14.79u
XCu4_13 A n4 cap_cmim w=14.79u l=14.79u
XCu4_14 A n4 cap_cmim w=14.79u l=14.79u
XCu4_15 A n4 cap_cmim w=14.79u l=14.79u
XCu4_16 A n4 cap_cmim w=14.79u l=14.79u
XMsw4 n4 g4 B VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
XMi1n4 db4 D4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi1p4 db4 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n4 g4 db4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; 2x for the 30 fF gate of the largest switch
XMi2p4 g4 db4 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
.ends agolf_capbank
