* gusset__footer_x8: footer switch, VGND = VSS while SLEEP_B is high
* Eight fingers of nfet_01v8 at L = 0.18 um; the p-taps tie the body to VSS, and VPWR only passes through.
.SUBCKT gusset__footer_x8 SLEEP_B VGND VPWR VSS
*.PININFO SLEEP_B:I VGND:B VPWR:B VSS:B
MN VGND SLEEP_B VSS VSS nfet_01v8 m=8 w=4.59 l=0.18
.ENDS gusset__footer_x8
