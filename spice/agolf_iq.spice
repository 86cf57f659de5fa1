.subckt agolf_iq VDD VSS INIP ININ INQP INQN OUTIP OUTIN OUTQP OUTQN VCM TONE TEST_EN
+ D0 D1 D2 D3 D4 ATB_EN0 ATB_EN1 ATB_EN2 ATB_EN3 ATB_EN4 ATB_EN5 ATBP ATBN

* I CHANNEL
XI VDD VSS INIP ININ OUTIP OUTIN VCM TONE TEST_EN D0 D1 D2 D3 D4
+ ATB_EN0 ATB_EN1 ATB_EN2 ATBP ATBN agolf_top

* Q CHANNEL
XQ VDD VSS INQP INQN OUTQP OUTQN VCM TONE TEST_EN D0 D1 D2 D3 D4
+ ATB_EN3 ATB_EN4 ATB_EN5 ATBP ATBN agolf_top

* WIRE LOADS
* The channels are mirrored about one axis, and the shared lines run along it
* for about 400 um (0.2 fF/um, as the bias lines) before they branch to each side.
Xwvcm VCM VSS cparasitic c=80f   ; axis run to both channels' op-amps and test switches
Xwtone TONE VSS cparasitic c=80f   ; axis run to both tone switches
Xwtst TEST_EN VSS cparasitic c=80f   ; axis run, beside each channel's own 20 fF
Xwd0 D0 VSS cparasitic c=80f   ; code lines on the axis, branching to the four banks of each side
Xwd1 D1 VSS cparasitic c=80f
Xwd2 D2 VSS cparasitic c=80f
Xwd3 D3 VSS cparasitic c=80f
Xwd4 D4 VSS cparasitic c=80f
Xwbp ATBP VSS cparasitic c=80f   ; bus on the axis between the two muxes
Xwbn ATBN VSS cparasitic c=80f
.ends agolf_iq
