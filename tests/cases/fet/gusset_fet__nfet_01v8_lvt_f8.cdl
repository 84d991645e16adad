* gusset_fet__nfet_01v8_lvt_f8: eight fingers of nfet_01v8_lvt in parallel
.SUBCKT gusset_fet__nfet_01v8_lvt_f8 D G S B
*.PININFO D:B G:I S:B B:B
M1 D G S B nfet_01v8_lvt m=8 w=0.42 l=0.15
.ENDS gusset_fet__nfet_01v8_lvt_f8
