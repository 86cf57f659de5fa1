.subckt agolf_tgate A B EN VDD VSS

* SWITCH
XMn A EN B VSS sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.85p ps=11.36u pd=5.68u   ; 385 ohm at 0.30 V and 0.17% test-bus roll-off at 1 MHz, ss_cold
XMp A ENB B VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; upper half of the rail, half width for less load on A

* ENABLE INVERTER
XMinvn ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; minimum, 4 fF load
XMinvp ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; 2x for a mid-rail threshold

.ends agolf_tgate
