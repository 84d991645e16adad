* gusset__clamp0_1: X = A & !SLEEP on the kit's thresholds, for always-on rows
.SUBCKT gusset__clamp0_1 A SLEEP VGND VNB VPB VPWR X
*.PININFO A:I SLEEP:I VGND:I VNB:I VPB:I VPWR:I X:O
* SLEEP inverter
MN0 sb SLEEP VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 sb SLEEP VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
* NAND of A and sb; the sb nfet sits next to n1, so it stands off the whole supply in sleep
MN1 n1 sb mid VNB nfet_01v8 m=1 w=0.65 l=0.15
MN2 mid A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MP1 n1 sb VPWR VPB pfet_01v8_hvt m=1 w=1.00 l=0.15
MP2 n1 A VPWR VPB pfet_01v8_hvt m=1 w=1.00 l=0.15
* output inverter
MN3 X n1 VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MP3 X n1 VPWR VPB pfet_01v8_hvt m=1 w=1.00 l=0.15
.ENDS gusset__clamp0_1
