* gusset__fill_2: gated-row fill of 2 unithd sites, with no device
* The rails, the nwell and the substrate only pass through.
.SUBCKT gusset__fill_2 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS gusset__fill_2
