* LOGIC PINS
* With tedge = 0 every pin holds its level from t = 0, so that an operating point
* solved by ngspice's transient fallback still sees the code and mode of the analysis.
* A held level's second point lies at 1 s, because a breakpoint 1 ps in stopped
* transients of the extracted filter at their first time point.
.param lb0 = {vdd*(floor(code/1)-2*floor(code/2))}
.param lb1 = {vdd*(floor(code/2)-2*floor(code/4))}
.param lb2 = {vdd*(floor(code/4)-2*floor(code/8))}
.param lb3 = {vdd*(floor(code/8)-2*floor(code/16))}
.param lb4 = {vdd*(floor(code/16)-2*floor(code/32))}
.param lte = {vdd*testen}
.param la0 = {vdd*testen*(atbsel == 1 ? 1 : 0)}
.param la1 = {vdd*testen*(atbsel == 2 ? 1 : 0)}
.param la2 = {vdd*testen*(atbsel == 3 ? 1 : 0)}
Vd0 d0 0 dc {lb0} pwl(0 {lb0*(tedge > 0 ? 0 : 1)} {tedge > 0 ? tedge : 1} {lb0})
Vd1 d1 0 dc {lb1} pwl(0 {lb1*(tedge > 0 ? 0 : 1)} {tedge > 0 ? tedge : 1} {lb1})
Vd2 d2 0 dc {lb2} pwl(0 {lb2*(tedge > 0 ? 0 : 1)} {tedge > 0 ? tedge : 1} {lb2})
Vd3 d3 0 dc {lb3} pwl(0 {lb3*(tedge > 0 ? 0 : 1)} {tedge > 0 ? tedge : 1} {lb3})
Vd4 d4 0 dc {lb4} pwl(0 {lb4*(tedge > 0 ? 0 : 1)} {tedge > 0 ? tedge : 1} {lb4})
Vte test_en 0 dc {lte} pwl(0 {lte*(tedge > 0 ? 0 : 1)} {tedge > 0 ? tedge : 1} {lte})
Va0 atb_en0 0 dc {la0} pwl(0 {la0*(tedge > 0 ? 0 : 1)} {tedge > 0 ? tedge : 1} {la0})
Va1 atb_en1 0 dc {la1} pwl(0 {la1*(tedge > 0 ? 0 : 1)} {tedge > 0 ? tedge : 1} {la1})
Va2 atb_en2 0 dc {la2} pwl(0 {la2*(tedge > 0 ? 0 : 1)} {tedge > 0 ? tedge : 1} {la2})
