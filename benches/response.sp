AGOLF response: main-path magnitude at codes 0, 14 and 31, and input noise at code 14, for the datasheet's plots
.param code=14 testen=0 atbsel=0 tedge=0
Vvdd vdd 0 {vdd}
Vd vd 0 dc 0 ac 1
.include harness.inc
.include pins.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

.control
set wr_singlescale
set wr_vecnames
foreach c 0 14 31
  alterparam code = $c
  reset
  ac dec 100 10k 20meg
  let m = vdb(outp, outn)
  wrdata response_code{$c}.txt m
  meas ac gain_100k find m at=100e3
  let gain_3db = gain_100k - 3.0103
  meas ac cutoff when m=gain_3db fall=1
  let cutoff_mhz = cutoff/1e6
  echo "code $c: gain at 100 kHz $&gain_100k dB, -3 dB at $&cutoff_mhz MHz"
end

* INPUT NOISE
alterparam code = 14
reset
noise v(outp,outn) vd dec 20 1k 10meg
setplot previous
let vn_nv = inoise_spectrum*1e9
wrdata noise_code14.txt vn_nv
.endc
.end
