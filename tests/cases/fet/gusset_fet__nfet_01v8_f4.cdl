* gusset_fet__nfet_01v8_f4: four fingers of nfet_01v8 in parallel
.SUBCKT gusset_fet__nfet_01v8_f4 D G S B
*.PININFO D:B G:I S:B B:B
M1 D G S B nfet_01v8 m=4 w=0.42 l=0.15
.ENDS gusset_fet__nfet_01v8_f4
