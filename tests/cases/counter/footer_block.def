# Written for tests/test_floorplan.py by tests/cases/counter/write_blocks.py; do not edit.
# One footer, eight logic cells, four fill cells, three tap columns, each strapped to VSS
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN counter ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 27600 21760 ) ;
ROW ROW_0 unithd 2760 2720 N DO 48 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 2760 5440 FS DO 48 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 2760 8160 N DO 48 BY 1 STEP 460 0 ;
ROW ROW_3 unithd 2760 10880 FS DO 48 BY 1 STEP 460 0 ;
ROW ROW_4 unithd 2760 13600 N DO 48 BY 1 STEP 460 0 ;
ROW ROW_5 unithd 2760 16320 FS DO 48 BY 1 STEP 460 0 ;
ROW switch_2_22 gusset_switch 12880 8160 N DO 14 BY 1 STEP 460 0 ;
REGIONS 1 ;
    - GATED_0 ( 2760 5440 ) ( 24840 16320 ) ;
END REGIONS
COMPONENTS 31 ;
    - footer_2_22 gusset__footer_x8 + FIXED ( 12880 8160 ) N ;
    - tap_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 2760 2720 ) N ;
    - tap_0_24 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 13800 2720 ) N ;
    - tap_0_47 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 24380 2720 ) N ;
    - tap_1_0 gusset__tap_vgnd + FIXED ( 2760 5440 ) FS ;
    - tap_1_24 gusset__tap_vgnd + FIXED ( 13800 5440 ) FS ;
    - tap_1_47 gusset__tap_vgnd + FIXED ( 24380 5440 ) FS ;
    - tap_2_0 gusset__tap_vgnd + FIXED ( 2760 8160 ) N ;
    - tap_2_47 gusset__tap_vgnd + FIXED ( 24380 8160 ) N ;
    - tap_3_0 gusset__tap_vgnd + FIXED ( 2760 10880 ) FS ;
    - tap_3_47 gusset__tap_vgnd + FIXED ( 24380 10880 ) FS ;
    - tap_4_0 gusset__tap_vgnd + FIXED ( 2760 13600 ) N ;
    - tap_4_24 gusset__tap_vgnd + FIXED ( 13800 13600 ) N ;
    - tap_4_47 gusset__tap_vgnd + FIXED ( 24380 13600 ) N ;
    - tap_5_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 2760 16320 ) FS ;
    - tap_5_24 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 13800 16320 ) FS ;
    - tap_5_47 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 24380 16320 ) FS ;
    - next_inv_1_0 gusset__inv_1 + FIXED ( 3220 5440 ) FS ;
    - next_inv_1_1 gusset__inv_1 + FIXED ( 5060 5440 ) FS ;
    - next_inv_1_2 gusset__inv_1 + FIXED ( 6900 5440 ) FS ;
    - next_inv_1_3 gusset__inv_1 + FIXED ( 8740 5440 ) FS ;
    - next_inv_1_4 gusset__inv_1 + FIXED ( 10580 5440 ) FS ;
    - next_nand2_1_0 gusset__nand2_1 + FIXED ( 14260 5440 ) FS ;
    - next_nand2_1_1 gusset__nand2_1 + FIXED ( 16560 5440 ) FS ;
    - next_nand2_1_2 gusset__nand2_1 + FIXED ( 18860 5440 ) FS ;
    - next_fill_2_0 gusset__fill_2 + FIXED ( 21160 5440 ) FS ;
    - next_fill_2_1 gusset__fill_2 + FIXED ( 22080 5440 ) FS ;
    - next_fill_2_2 gusset__fill_2 + FIXED ( 23000 5440 ) FS ;
    - next_fill_2_3 gusset__fill_2 + FIXED ( 3220 8160 ) N ;
    - dfrtp_1_0 sky130_fd_sc_hd__dfrtp_1 + FIXED ( 3220 2720 ) N ;
    - clamp0_1_0 gusset__clamp0_1 + FIXED ( 3220 16320 ) FS ;
END COMPONENTS
PINS 1 ;
    - VSS + NET VSS + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met2 ( -230 -500 ) ( 230 500 )
        + FIXED ( 26450 500 ) N ;
END PINS
SPECIALNETS 2 ;
    - VSS ( PIN VSS ) ( * VNB ) ( * VSS ) ( tap_0_0 VGND ) ( tap_0_24 VGND ) ( tap_0_47 VGND ) ( tap_5_0 VGND ) ( tap_5_24 VGND ) ( tap_5_47 VGND ) + USE GROUND
      + ROUTED met1 0 + SHAPE STRIPE ( 2990 2720 ) M1M2_PR
      NEW met1 0 + SHAPE STRIPE ( 2990 19040 ) M1M2_PR
      NEW met2 260 + SHAPE STRIPE ( 2990 2720 ) ( 2990 19040 )
      NEW met1 0 + SHAPE STRIPE ( 14030 2720 ) M1M2_PR
      NEW met1 0 + SHAPE STRIPE ( 14030 19040 ) M1M2_PR
      NEW met2 260 + SHAPE STRIPE ( 14030 2720 ) ( 14030 8160 )
      NEW met2 260 + SHAPE STRIPE ( 14030 13600 ) ( 14030 19040 )
      NEW met1 0 + SHAPE STRIPE ( 24610 2720 ) M1M2_PR
      NEW met1 0 + SHAPE STRIPE ( 24610 19040 ) M1M2_PR
      NEW met2 260 + SHAPE STRIPE ( 24610 2720 ) ( 24610 19040 )
      NEW met1 0 + SHAPE STRIPE ( 26450 2720 ) M1M2_PR
      NEW met1 0 + SHAPE STRIPE ( 26450 19040 ) M1M2_PR
      NEW met2 460 + SHAPE STRIPE ( 26450 0 ) ( 26450 19280 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 2760 2720 ) ( 26680 2720 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 2760 19040 ) ( 26680 19040 ) ;
    - VGND_GATED_0 ( footer_2_22 VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 2760 8160 ) ( 24840 8160 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 2760 13600 ) ( 24840 13600 ) ;
END SPECIALNETS
END DESIGN
