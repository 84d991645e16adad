* FET matrix: drain current of each fingered FET against N times its single finger

* Bias every FET in saturation, its gate and drain a full supply from its source. Each drain has a 0 V source of its
* own, so that the cell's current reads alone.
vdd vdd 0 {vdd}

* nfet_01v8
vn1 vdd dn1 0
vn2 vdd dn2 0
vn4 vdd dn4 0
vn8 vdd dn8 0
xn1 dn1 vdd 0 0 gusset_fet__nfet_01v8_f1
xn2 dn2 vdd 0 0 gusset_fet__nfet_01v8_f2
xn4 dn4 vdd 0 0 gusset_fet__nfet_01v8_f4
xn8 dn8 vdd 0 0 gusset_fet__nfet_01v8_f8

* nfet_01v8_lvt
vl1 vdd dl1 0
vl2 vdd dl2 0
vl4 vdd dl4 0
vl8 vdd dl8 0
xl1 dl1 vdd 0 0 gusset_fet__nfet_01v8_lvt_f1
xl2 dl2 vdd 0 0 gusset_fet__nfet_01v8_lvt_f2
xl4 dl4 vdd 0 0 gusset_fet__nfet_01v8_lvt_f4
xl8 dl8 vdd 0 0 gusset_fet__nfet_01v8_lvt_f8

* pfet_01v8, source and body at the supply, gate and drain at ground
vp1 dp1 0 0
vp2 dp2 0 0
vp4 dp4 0 0
vp8 dp8 0 0
xp1 dp1 0 vdd vdd gusset_fet__pfet_01v8_f1
xp2 dp2 0 vdd vdd gusset_fet__pfet_01v8_f2
xp4 dp4 0 vdd vdd gusset_fet__pfet_01v8_f4
xp8 dp8 0 vdd vdd gusset_fet__pfet_01v8_f8

* pfet_01v8_lvt
vq1 dq1 0 0
vq2 dq2 0 0
vq4 dq4 0 0
vq8 dq8 0 0
xq1 dq1 0 vdd vdd gusset_fet__pfet_01v8_lvt_f1
xq2 dq2 0 vdd vdd gusset_fet__pfet_01v8_lvt_f2
xq4 dq4 0 vdd vdd gusset_fet__pfet_01v8_lvt_f4
xq8 dq8 0 vdd vdd gusset_fet__pfet_01v8_lvt_f8

* pfet_01v8_hvt
vh1 dh1 0 0
vh2 dh2 0 0
vh4 dh4 0 0
vh8 dh8 0 0
xh1 dh1 0 vdd vdd gusset_fet__pfet_01v8_hvt_f1
xh2 dh2 0 vdd vdd gusset_fet__pfet_01v8_hvt_f2
xh4 dh4 0 vdd vdd gusset_fet__pfet_01v8_hvt_f4
xh8 dh8 0 vdd vdd gusset_fet__pfet_01v8_hvt_f8

.control
op

* Print each device's single-finger current in uA, then the scaling of 2, 4 and 8 fingers
echo nfet_01v8
let single_ua = i(vn1) * 1e6
print single_ua
let finger_scaling = i(vn2) / (2 * i(vn1))
print finger_scaling
let finger_scaling = i(vn4) / (4 * i(vn1))
print finger_scaling
let finger_scaling = i(vn8) / (8 * i(vn1))
print finger_scaling

echo nfet_01v8_lvt
let single_ua = i(vl1) * 1e6
print single_ua
let finger_scaling = i(vl2) / (2 * i(vl1))
print finger_scaling
let finger_scaling = i(vl4) / (4 * i(vl1))
print finger_scaling
let finger_scaling = i(vl8) / (8 * i(vl1))
print finger_scaling

echo pfet_01v8
let single_ua = i(vp1) * 1e6
print single_ua
let finger_scaling = i(vp2) / (2 * i(vp1))
print finger_scaling
let finger_scaling = i(vp4) / (4 * i(vp1))
print finger_scaling
let finger_scaling = i(vp8) / (8 * i(vp1))
print finger_scaling

echo pfet_01v8_lvt
let single_ua = i(vq1) * 1e6
print single_ua
let finger_scaling = i(vq2) / (2 * i(vq1))
print finger_scaling
let finger_scaling = i(vq4) / (4 * i(vq1))
print finger_scaling
let finger_scaling = i(vq8) / (8 * i(vq1))
print finger_scaling

echo pfet_01v8_hvt
let single_ua = i(vh1) * 1e6
print single_ua
let finger_scaling = i(vh2) / (2 * i(vh1))
print finger_scaling
let finger_scaling = i(vh4) / (4 * i(vh1))
print finger_scaling
let finger_scaling = i(vh8) / (8 * i(vh1))
print finger_scaling
.endc

.end
