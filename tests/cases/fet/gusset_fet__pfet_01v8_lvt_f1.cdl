* gusset_fet__pfet_01v8_lvt_f1: one finger of pfet_01v8_lvt, at the 0.35 um that its models start at
.SUBCKT gusset_fet__pfet_01v8_lvt_f1 D G S B
*.PININFO D:B G:I S:B B:B
M1 D G S B pfet_01v8_lvt m=1 w=0.42 l=0.35
.ENDS gusset_fet__pfet_01v8_lvt_f1
