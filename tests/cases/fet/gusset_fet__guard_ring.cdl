* gusset_fet__guard_ring: four fingers of nfet_01v8 in a p guard ring, which is the body B
.SUBCKT gusset_fet__guard_ring D G S B
*.PININFO D:B G:I S:B B:B
M1 D G S B nfet_01v8 m=4 w=0.42 l=0.15
.ENDS gusset_fet__guard_ring
