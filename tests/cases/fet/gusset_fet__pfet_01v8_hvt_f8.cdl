* gusset_fet__pfet_01v8_hvt_f8: eight fingers of pfet_01v8_hvt in parallel
.SUBCKT gusset_fet__pfet_01v8_hvt_f8 D G S B
*.PININFO D:B G:I S:B B:B
M1 D G S B pfet_01v8_hvt m=8 w=0.42 l=0.15
.ENDS gusset_fet__pfet_01v8_hvt_f8
