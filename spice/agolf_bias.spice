.subckt agolf_bias VDD VSS IB1 IB2

* CORE
XMn1 nb nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   ; 10 uA diode, moderate inversion
XMn2 pb nb nr VSS sg13_lv_nmos w=32u l=2u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u   ; K = 4, 78 mV across XRb1..3 at tt
XRb1 nr rb1 VSS rppd w=1u l=9.82u b=0   ; 7.8 kohm in three unit bars sets 10 uA at tt
XRb2 rb1 rb2 VSS rppd w=1u l=9.82u b=0
XRb3 rb2 VSS VSS rppd w=1u l=9.82u b=0
XMp2 pb pb VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   ; L = 2 um for mirror accuracy
XMp1 ncas pb VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMn1c ncas ncas nb VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   ; cascode gate 0.67 V at tt

* START-UP
* The start-up has no capacitor or one-shot, so it re-arms by itself after every
* ramp or dip. Only XMsu1's pull-up current remains once the core runs.
XMsu1 nx VSS VDD VDD sg13_lv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; 0.26 uA at tt, 0.44 uA at ff_cold
XMsu2 nx nb VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 5 uA live, over 10x XMsu1
XMsu3 pb nx VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; kick, L = 1 um limits its current

* OUTPUTS
* The outputs are cascoded because this kit's NMOS has a gds/Id near 0.3/V even at
* L = 2 um, which without the cascode put them 14% above the core current.
XMo1 no1 nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   ; copy of XMn1, 10 uA to A1
XMoc1 IB1 ncas no1 VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u   ; copy of XMn1c
XMo2 no2 nb VSS VSS sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMoc2 IB2 ncas no2 VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

.ends agolf_bias
