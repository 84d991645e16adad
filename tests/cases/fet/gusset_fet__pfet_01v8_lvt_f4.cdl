* gusset_fet__pfet_01v8_lvt_f4: four fingers of pfet_01v8_lvt in parallel
.SUBCKT gusset_fet__pfet_01v8_lvt_f4 D G S B
*.PININFO D:B G:I S:B B:B
M1 D G S B pfet_01v8_lvt m=4 w=0.42 l=0.35
.ENDS gusset_fet__pfet_01v8_lvt_f4
