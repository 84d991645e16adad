* gusset_fet__nfet_01v8_lvt_f1: one finger of nfet_01v8_lvt
.SUBCKT gusset_fet__nfet_01v8_lvt_f1 D G S B
*.PININFO D:B G:I S:B B:B
M1 D G S B nfet_01v8_lvt m=1 w=0.42 l=0.15
.ENDS gusset_fet__nfet_01v8_lvt_f1
