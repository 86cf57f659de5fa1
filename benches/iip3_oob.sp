AGOLF iip3_oob: out-of-band IIP3 from two tones of -26 dBV each at 10 and 20.2 MHz, IM3 at 200 kHz, code 6
.param code=6 testen=0 atbsel=0 tedge=0
.options reltol=1e-5 vntol=1e-8 abstol=1e-13 trtol=20

* SUPPLY AND TONES
* Each tone is -26 dBV differential rms, 70.86 mV peak differential.
Vvdd vdd 0 dc {vdd}
Vd vd vupper dc 0 ac 1 sin(0 70.86m 10meg)
Vupper vupper 0 dc 0 sin(0 70.86m 20.2meg)
.include harness.inc
.include pins.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

.control
* GAIN AT THE PRODUCT
save v(outp) v(outn) v(vd)
ac lin 1 200k 200k
let gain_200k = db((v(outp)-v(outn))/v(vd))
echo "gain_200k_db = $&gain_200k"

* TWO-TONE
* The product lies 45 dB under the output tones, and an uneven time grid leaks the tones
* into its bin: 2 ns steps left to the error control moved it by 2.3 dB. So the step is
* held at exactly 1 ns, and trtol = 20 keeps the error control from cutting it.
* The product is settled within 0.02 dB from 2.5 us and is read over 3 to 8 us.
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 1n 8u 2.9u 1n
wrdata iip3_oob.txt v(outp) v(outn)
.endc
.end
