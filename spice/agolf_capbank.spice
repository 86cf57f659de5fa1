.subckt agolf_capbank A B D0 D1 D2 D3 D4 VDD VSS

* FIXED PART
* The bottom plate faces the switch node, so its substrate capacitance never sits across A-B.
XCfix1 A B cap_cmim w=43.65u l=43.65u   ; 11.46 pF in four plates, 8 pF max each
XCfix2 A B cap_cmim w=43.65u l=43.65u
XCfix3 A B cap_cmim w=43.65u l=43.65u
XCfix4 A B cap_cmim w=43.65u l=43.65u

* BRANCH 0
XCu0_01 A n0 cap_cmim w=14.63u l=14.63u   ; unit Cu 0.3235 pF, repeated for ratio matching
XMsw0 n0 g0 B VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; Ron*C 0.82 ns at ss_cold
XMi1n0 db0 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum, loads D0 under 2 fF
XMi1p0 db0 D0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n0 g0 db0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; sized for its switch gate, edge under 1 ns
XMi2p0 g0 db0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* BRANCH 1
XCu1_01 A n1 cap_cmim w=14.63u l=14.63u
XCu1_02 A n1 cap_cmim w=14.63u l=14.63u
XMsw1 n1 g1 B VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; Ron*C 0.72 ns at ss_cold
XMi1n1 db1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1p1 db1 D1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n1 g1 db1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2p1 g1 db1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* BRANCH 2
XCu2_01 A n2 cap_cmim w=14.63u l=14.63u
XCu2_02 A n2 cap_cmim w=14.63u l=14.63u
XCu2_03 A n2 cap_cmim w=14.63u l=14.63u
XCu2_04 A n2 cap_cmim w=14.63u l=14.63u
XMsw2 n2 g2 B VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u   ; Ron*C 0.72 ns at ss_cold
XMi1n2 db2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1p2 db2 D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n2 g2 db2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2p2 g2 db2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* BRANCH 3
XCu3_01 A n3 cap_cmim w=14.63u l=14.63u
XCu3_02 A n3 cap_cmim w=14.63u l=14.63u
XCu3_03 A n3 cap_cmim w=14.63u l=14.63u
XCu3_04 A n3 cap_cmim w=14.63u l=14.63u
XCu3_05 A n3 cap_cmim w=14.63u l=14.63u
XCu3_06 A n3 cap_cmim w=14.63u l=14.63u
XCu3_07 A n3 cap_cmim w=14.63u l=14.63u
XCu3_08 A n3 cap_cmim w=14.63u l=14.63u
XMsw3 n3 g3 B VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u   ; Ron*C 0.72 ns at ss_cold
XMi1n3 db3 D3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1p3 db3 D3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n3 g3 db3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; 2x for a 15 fF gate
XMi2p3 g3 db3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* BRANCH 4
XCu4_01 A n4 cap_cmim w=14.63u l=14.63u
XCu4_02 A n4 cap_cmim w=14.63u l=14.63u
XCu4_03 A n4 cap_cmim w=14.63u l=14.63u
XCu4_04 A n4 cap_cmim w=14.63u l=14.63u
XCu4_05 A n4 cap_cmim w=14.63u l=14.63u
XCu4_06 A n4 cap_cmim w=14.63u l=14.63u
XCu4_07 A n4 cap_cmim w=14.63u l=14.63u
XCu4_08 A n4 cap_cmim w=14.63u l=14.63u
XCu4_09 A n4 cap_cmim w=14.63u l=14.63u
XCu4_10 A n4 cap_cmim w=14.63u l=14.63u
XCu4_11 A n4 cap_cmim w=14.63u l=14.63u
XCu4_12 A n4 cap_cmim w=14.63u l=14.63u
XCu4_13 A n4 cap_cmim w=14.63u l=14.63u
XCu4_14 A n4 cap_cmim w=14.63u l=14.63u
XCu4_15 A n4 cap_cmim w=14.63u l=14.63u
XCu4_16 A n4 cap_cmim w=14.63u l=14.63u
XMsw4 n4 g4 B VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u   ; Ron*C 0.72 ns at ss_cold
XMi1n4 db4 D4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1p4 db4 D4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMi2n4 g4 db4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u   ; 4x for a 30 fF gate
XMi2p4 g4 db4 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* WIRE LOADS
XWn0 n0 VSS cparasitic c=3.5f   ; estimates until drawn
XWn1 n1 VSS cparasitic c=5f
XWn2 n2 VSS cparasitic c=8f
XWn3 n3 VSS cparasitic c=14f
XWn4 n4 VSS cparasitic c=26f
XWa A VSS cparasitic c=30f
XWb B VSS cparasitic c=20f
.ends agolf_capbank
