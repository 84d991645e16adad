* gusset_fet__pfet_01v8_f1: one finger of pfet_01v8
.SUBCKT gusset_fet__pfet_01v8_f1 D G S B
*.PININFO D:B G:I S:B B:B
M1 D G S B pfet_01v8 m=1 w=0.42 l=0.15
.ENDS gusset_fet__pfet_01v8_f1
