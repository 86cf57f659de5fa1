AGOLF response: main-path magnitude at codes 0, 14 and 31, for the datasheet's plot (no row)
* Normal mode, R7 source, next stage as the load; .ac 10 kHz..20 MHz at 100
* points a decade; writes response_code0.txt, response_code14.txt and
* response_code31.txt (frequency, m = vdb(outp, outn)) for doc/plot_response.py.
.param code=14 testen=0 atbsel=0 tedge=0
Vvdd vdd 0 dc {vdd}
Vd vd 0 dc 0 ac 1
.include harness.inc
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
  meas ac g100k find m at=100e3
  let g3 = g100k - 3.0103
  meas ac fc when m=g3 fall=1
  let fcm = fc/1e6
  echo "code $c: gain at 100 kHz $&g100k dB, -3 dB at $&fcm MHz"
end
.endc
.end
