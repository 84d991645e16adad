* gusset_fet__via_stack: one finger of nfet_01v8 whose drain reaches D on met3 through the li1 to met3 via stack
.SUBCKT gusset_fet__via_stack D G S B
*.PININFO D:B G:I S:B B:B
M1 D G S B nfet_01v8 m=1 w=0.42 l=0.15
.ENDS gusset_fet__via_stack
