* fixed trim code and calibration controls, set by code, half, calen and calneg

.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}

* trim code and calibration controls
vc0 c0 0 {vdd*b0}
vc1 c1 0 {vdd*b1}
vc2 c2 0 {vdd*b2}
vc3 c3 0 {vdd*b3}
vc4 c4 0 {vdd*b4}
vch ch 0 {vdd*half}
vce cal_en 0 {vdd*calen}
vcn cal_neg 0 {vdd*calneg}

