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
  op
  let core_ua = @n.xdut.xbias.xmn2.nsg13_lv_nmos[ids]*1e6
  let opamp1_ua = @n.xdut.xbias.xmoc1.nsg13_lv_nmos[ids]*1e6
  let opamp2_ua = @n.xdut.xbias.xmoc2.nsg13_lv_nmos[ids]*1e6
  let cm1_v = (v(xdut.xbq.v1p) + v(xdut.xbq.v1n))/2
  let cm2_v = (v(outp) + v(outn))/2
  echo "core_ua = $&core_ua"
  echo "opamp1_ua = $&opamp1_ua"
  echo "opamp2_ua = $&opamp2_ua"
  echo "cm1_v = $&cm1_v"
  echo "cm2_v = $&cm2_v"
  set live = 1
  if core_ua lt 5
    set live = 0
  end
  if opamp1_ua lt 5
    set live = 0
  end
  if opamp2_ua lt 5
    set live = 0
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
