* gusset__fill_1: gated-row fill of 1 unithd site, with no device
* The rails, the nwell and the substrate only pass through.
.SUBCKT gusset__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS gusset__fill_1
