AGOLF noise: input-referred noise at 200 kHz from .noise, codes 0, 14 and 31
.param code=14 testen=0 atbsel=0 tedge=0
Vvdd vdd 0 {vdd}
Vd vd 0 dc 0 ac 1
.include harness.inc
.include pins.inc
.include ../spice/agolf_atbmux.spice
.include ../spice/agolf_biquad.spice
.include ../spice/agolf_top.spice

.control
foreach c 0 14 31
  alterparam code = $c
  reset
  echo "code $c"

  * LIVE STATE
  * A dead op-amp leaves LCS and CMC near 0 V, and a live one holds both at 0.31 to
  * 0.37 V over the corners, so each must lie between 0.2 and 0.5 V.
  op
  let core_ua = i(vcore)*1e6
  let supply_ma = -i(vvdd)*1e3
  let lcs1_v = v(xdut.xbq.a1lcs)
  let lcs2_v = v(xdut.xbq.a2lcs)
  let cmc1_v = v(xdut.cmc1)
  let cmc2_v = v(xdut.cmc2)
  let cm1_v = (v(xdut.xbq.v1p) + v(xdut.xbq.v1n))/2
  let cm2_v = (v(outp) + v(outn))/2
  echo "core_ua = $&core_ua"
  echo "supply_ma = $&supply_ma"
  echo "lcs1_v = $&lcs1_v"
  echo "lcs2_v = $&lcs2_v"
  echo "cmc1_v = $&cmc1_v"
  echo "cmc2_v = $&cmc2_v"
  echo "cm1_v = $&cm1_v"
  echo "cm2_v = $&cm2_v"
  set live = 1
  if core_ua lt 5
    set live = 0
  end
  if supply_ma lt 0.2
    set live = 0
  end
  foreach port lcs1_v lcs2_v cmc1_v cmc2_v
    if $port lt 0.2
      set live = 0
    end
    if $port gt 0.5
      set live = 0
    end
  end
  if abs(cm1_v - v(vcm)) gt 0.02
    set live = 0
  end
  if abs(cm2_v - v(vcm)) gt 0.02
    set live = 0
  end

  * NOISE
  * The spectra are in V/rtHz already, and meas does not work on a noise plot,
  * so the middle of a three-point sweep is read.
  noise v(outp,outn) vd lin 3 190k 210k
  setplot previous
  let vn = inoise_spectrum[1]*1e9
  let output_nv = onoise_spectrum[1]*1e9
  echo "output noise at 200 kHz: $&output_nv nV/rtHz"
  * A refused figure must fail a row that has only a maximum, so it reads 1000, not -1.
  if $live = 0
    let vn = 1000
    echo "operating point is not the live one, printed as 1000"
  end
  echo "vn_200k_nv = $&vn"
  setplot const
end
.endc
.end
