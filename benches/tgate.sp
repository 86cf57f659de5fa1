AGOLF tgate: Ron at 0.30 V, the output test path's roll-off into the tester, open-bus loading, CMS and CMC readout dividers
.include ../spice/agolf_atbmux.spice

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven vhi 0 {vdd}

* TGATE ALONE
* A at VCM + 1 mV and B at VCM - 1 mV, then swept over the rail.
Vcr rc0 0 {vcm}
Vra ra rc0 1m
Vrb rc0 rb 1m
Xtg ra rb vhi vdd 0 agolf_tgate

* Each mux copy below has its own sources and tester loads and at most one AC
* source, so one AC run serves them all. CMS sits at VCM and CMC at 0.45 V,
* the level of the NMOS second-stage gates.

* OUTPUT PATH ON
* A2's output through 0.5 kohm of rppd and the tgate onto ATBP, which also carries
* the bus's other tgates, off, its wire and the tester.
Vo1p o1p 0 dc {vcm} ac 1
Vo1n o1n 0 dc {vcm}
Xm1 vdd 0 a1p a1n o1p o1n s1 c1 s1 c1 vhi 0 0 agolf_atbmux
Vs1 s1 0 {vcm}
Vc1 c1 0 0.45
Ct1p a1p 0 10p
Rt1p a1p 0 1meg
Ct1n a1n 0 10p
Rt1n a1n 0 1meg

* BUS OPEN, OUTP DRIVEN
Vo2p o2p 0 dc {vcm} ac 1
Vo2n o2n 0 dc {vcm}
Xm2 vdd 0 a2p a2n o2p o2n s2 c2 s2 c2 0 0 0 agolf_atbmux
Vs2 s2 0 {vcm}
Vc2 c2 0 0.45
Ct2p a2p 0 10p
Rt2p a2p 0 1meg
Ct2n a2n 0 10p
Rt2n a2n 0 1meg

* BUS OPEN, CMS1 DRIVEN
Vs3 s3 0 dc {vcm} ac 1
Vo3 o3 0 {vcm}
Vc3 c3 0 0.45
Xm3 vdd 0 a3p a3n o3 o3 s3 c3 o3 c3 0 0 0 agolf_atbmux
Ct3p a3p 0 10p
Rt3p a3p 0 1meg
Ct3n a3n 0 10p
Rt3n a3n 0 1meg

* BUS OPEN, CMC1 DRIVEN
Vc4 c4 0 dc 0.45 ac 1
Vo4 o4 0 {vcm}
Vc4b c4b 0 0.45
Xm4 vdd 0 a4p a4n o4 o4 o4 c4 o4 c4b 0 0 0 agolf_atbmux
Ct4p a4p 0 10p
Rt4p a4p 0 1meg
Ct4n a4n 0 10p
Rt4n a4n 0 1meg

* EN1 ON, CMS1 DRIVEN
Vs5 s5 0 dc {vcm} ac 1
Vo5 o5 0 {vcm}
Vc5 c5 0 0.45
Xm5 vdd 0 a5p a5n o5 o5 s5 c5 o5 c5 0 vhi 0 agolf_atbmux
Ct5p a5p 0 10p
Rt5p a5p 0 1meg
Ct5n a5n 0 10p
Rt5n a5n 0 1meg

* EN1 ON, CMC1 DRIVEN
Vc6 c6 0 dc 0.45 ac 1
Vo6 o6 0 {vcm}
Vc6b c6b 0 0.45
Xm6 vdd 0 a6p a6n o6 o6 o6 c6 o6 c6b 0 vhi 0 agolf_atbmux
Ct6p a6p 0 10p
Rt6p a6p 0 1meg
Ct6n a6n 0 10p
Rt6n a6n 0 1meg

.control

* DC
op
let ron = 2m/abs(i(vra))
let leakage = -i(vo2p)*1e9
let cms_divider = v(a5p)/v(s5)
let cmc_divider = v(a6n)/v(c6)
let cms_current = -i(vs5)*1e9
let cmc_current = -i(vc6)*1e9
let supply = v(vdd)
set supply_value = "$&supply"
echo "ron_ohm = $&ron"
echo "i_outp_open_na = $&leakage"
echo "atb_cms_div = $&cms_divider"
echo "atb_cmc_div = $&cmc_divider"
echo "i_cms_on_na = $&cms_current"
echo "i_cmc_on_na = $&cmc_current"

* AC
* dec 50 from 10 kHz puts 100 kHz, 1 MHz, 10 MHz and 50 MHz at indices 50, 100, 150 and 185.
ac dec 50 10k 1g
let response = mag(v(a1p))
let response_db = db(response/response[0])
meas ac atb_bw_hz when response_db=-3.0103 fall=1
if atb_bw_hz gt 0
  let bandwidth = atb_bw_hz/1e6
else
  let bandwidth = 0
end
echo "atb_bw_mhz = $&bandwidth"
let freq_low = real(frequency[50])
let freq_high = real(frequency[100])
echo "roll-off read at $&freq_low and $&freq_high Hz"
let rolloff = 100*(1 - response[100]/response[50])
echo "rolloff_1m_pct = $&rolloff"

* NODE LOADS AS CAPACITANCE
let omega = 2*pi*frequency
let outp_open = imag(-i(vo2p))/omega*1e15
let cms_open = imag(-i(vs3))/omega*1e15
let cmc_open = imag(-i(vc4))/omega*1e15
let cms_on = imag(-i(vs5))/omega*1e15
let cmc_on = imag(-i(vc6))/omega*1e15
let freq_1m = frequency[100]
let freq_10m = frequency[150]
let freq_50m = frequency[185]
echo "frequencies at the points used: $&freq_1m $&freq_10m $&freq_50m Hz"
let x = outp_open[100]
echo "c_outp_open_ff = $&x"
let x = cms_open[150]
echo "c_cms_open_ff = $&x"
let x = cms_open[185]
echo "c_cms_open_50m_ff = $&x"
let x = cmc_open[150]
echo "c_cmc_open_ff = $&x"
let x = cmc_open[185]
echo "c_cmc_open_50m_ff = $&x"
let x = cms_on[150]
echo "c_cms_on_ff = $&x"
let x = cmc_on[150]
echo "c_cmc_on_ff = $&x"

* RON OVER THE RAIL
dc vcr 0 $supply_value 0.01
let ron_sweep = 2m/abs(i(vra))
let ron_max = vecmax(ron_sweep)/1e3
echo "ron_max_kohm = $&ron_max"
.endc
.end
