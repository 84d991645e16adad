* gusset__clamp0_1 in sleep: supply current with A at half supply, and output level

* sleep asserted, A at ground, half and full supply
vsleep sleep 0 {vdd}
valow alow 0 0
vahalf ahalf 0 {vdd/2}
vahigh ahigh 0 {vdd}

* Give each copy its own source for VPWR and VPB, so that its supply current reads alone.
vpwrlow pwrlow 0 {vdd}
vpwrhalf pwrhalf 0 {vdd}
vpwrhigh pwrhigh 0 {vdd}

* clamps
xlow alow sleep 0 0 pwrlow pwrlow xlow gusset__clamp0_1
xhalf ahalf sleep 0 0 pwrhalf pwrhalf xhalf gusset__clamp0_1
xhigh ahigh sleep 0 0 pwrhigh pwrhigh xhigh gusset__clamp0_1

.control
op

* supply current with A at half supply
let float_na = -i(vpwrhalf) * 1e9
print float_na

* highest output level
let levels = vector(3)
let levels[0] = v(xlow)
let levels[1] = v(xhalf)
let levels[2] = v(xhigh)
let out_pct = 100 * vecmax(levels) / v(pwrhalf)
print out_pct
.endc

.end
