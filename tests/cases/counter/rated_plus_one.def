# Written for tests/test_floorplan.py by tests/cases/counter/write_blocks.py; do not edit.
# One footer serving 193 inverters, one past the rated block
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN counter ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 101200 21760 ) ;
ROW ROW_0 unithd 2760 2720 N DO 208 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 2760 5440 FS DO 208 BY 1 STEP 460 0 ;
ROW ROW_2 unithd 2760 8160 N DO 208 BY 1 STEP 460 0 ;
ROW ROW_3 unithd 2760 10880 FS DO 208 BY 1 STEP 460 0 ;
ROW ROW_4 unithd 2760 13600 N DO 208 BY 1 STEP 460 0 ;
ROW ROW_5 unithd 2760 16320 FS DO 208 BY 1 STEP 460 0 ;
ROW switch_2_102 gusset_switch 49680 8160 N DO 14 BY 1 STEP 460 0 ;
REGIONS 1 ;
    - GATED_0 ( 2760 5440 ) ( 98440 16320 ) ;
END REGIONS
COMPONENTS 210 ;
    - footer_2_102 gusset__footer_x8 + FIXED ( 49680 8160 ) N ;
    - tap_0_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 2760 2720 ) N ;
    - tap_0_104 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 50600 2720 ) N ;
    - tap_0_207 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 97980 2720 ) N ;
    - tap_1_0 gusset__tap_vgnd + FIXED ( 2760 5440 ) FS ;
    - tap_1_104 gusset__tap_vgnd + FIXED ( 50600 5440 ) FS ;
    - tap_1_207 gusset__tap_vgnd + FIXED ( 97980 5440 ) FS ;
    - tap_2_0 gusset__tap_vgnd + FIXED ( 2760 8160 ) N ;
    - tap_2_207 gusset__tap_vgnd + FIXED ( 97980 8160 ) N ;
    - tap_3_0 gusset__tap_vgnd + FIXED ( 2760 10880 ) FS ;
    - tap_3_207 gusset__tap_vgnd + FIXED ( 97980 10880 ) FS ;
    - tap_4_0 gusset__tap_vgnd + FIXED ( 2760 13600 ) N ;
    - tap_4_104 gusset__tap_vgnd + FIXED ( 50600 13600 ) N ;
    - tap_4_207 gusset__tap_vgnd + FIXED ( 97980 13600 ) N ;
    - tap_5_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 2760 16320 ) FS ;
    - tap_5_104 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 50600 16320 ) FS ;
    - tap_5_207 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 97980 16320 ) FS ;
    - next_inv_1_0 gusset__inv_1 + FIXED ( 3220 5440 ) FS ;
    - next_inv_1_1 gusset__inv_1 + FIXED ( 5060 5440 ) FS ;
    - next_inv_1_2 gusset__inv_1 + FIXED ( 6900 5440 ) FS ;
    - next_inv_1_3 gusset__inv_1 + FIXED ( 8740 5440 ) FS ;
    - next_inv_1_4 gusset__inv_1 + FIXED ( 10580 5440 ) FS ;
    - next_inv_1_5 gusset__inv_1 + FIXED ( 12420 5440 ) FS ;
    - next_inv_1_6 gusset__inv_1 + FIXED ( 14260 5440 ) FS ;
    - next_inv_1_7 gusset__inv_1 + FIXED ( 16100 5440 ) FS ;
    - next_inv_1_8 gusset__inv_1 + FIXED ( 17940 5440 ) FS ;
    - next_inv_1_9 gusset__inv_1 + FIXED ( 19780 5440 ) FS ;
    - next_inv_1_10 gusset__inv_1 + FIXED ( 21620 5440 ) FS ;
    - next_inv_1_11 gusset__inv_1 + FIXED ( 23460 5440 ) FS ;
    - next_inv_1_12 gusset__inv_1 + FIXED ( 25300 5440 ) FS ;
    - next_inv_1_13 gusset__inv_1 + FIXED ( 27140 5440 ) FS ;
    - next_inv_1_14 gusset__inv_1 + FIXED ( 28980 5440 ) FS ;
    - next_inv_1_15 gusset__inv_1 + FIXED ( 30820 5440 ) FS ;
    - next_inv_1_16 gusset__inv_1 + FIXED ( 32660 5440 ) FS ;
    - next_inv_1_17 gusset__inv_1 + FIXED ( 34500 5440 ) FS ;
    - next_inv_1_18 gusset__inv_1 + FIXED ( 36340 5440 ) FS ;
    - next_inv_1_19 gusset__inv_1 + FIXED ( 38180 5440 ) FS ;
    - next_inv_1_20 gusset__inv_1 + FIXED ( 40020 5440 ) FS ;
    - next_inv_1_21 gusset__inv_1 + FIXED ( 41860 5440 ) FS ;
    - next_inv_1_22 gusset__inv_1 + FIXED ( 43700 5440 ) FS ;
    - next_inv_1_23 gusset__inv_1 + FIXED ( 45540 5440 ) FS ;
    - next_inv_1_24 gusset__inv_1 + FIXED ( 47380 5440 ) FS ;
    - next_inv_1_25 gusset__inv_1 + FIXED ( 51060 5440 ) FS ;
    - next_inv_1_26 gusset__inv_1 + FIXED ( 52900 5440 ) FS ;
    - next_inv_1_27 gusset__inv_1 + FIXED ( 54740 5440 ) FS ;
    - next_inv_1_28 gusset__inv_1 + FIXED ( 56580 5440 ) FS ;
    - next_inv_1_29 gusset__inv_1 + FIXED ( 58420 5440 ) FS ;
    - next_inv_1_30 gusset__inv_1 + FIXED ( 60260 5440 ) FS ;
    - next_inv_1_31 gusset__inv_1 + FIXED ( 62100 5440 ) FS ;
    - next_inv_1_32 gusset__inv_1 + FIXED ( 63940 5440 ) FS ;
    - next_inv_1_33 gusset__inv_1 + FIXED ( 65780 5440 ) FS ;
    - next_inv_1_34 gusset__inv_1 + FIXED ( 67620 5440 ) FS ;
    - next_inv_1_35 gusset__inv_1 + FIXED ( 69460 5440 ) FS ;
    - next_inv_1_36 gusset__inv_1 + FIXED ( 71300 5440 ) FS ;
    - next_inv_1_37 gusset__inv_1 + FIXED ( 73140 5440 ) FS ;
    - next_inv_1_38 gusset__inv_1 + FIXED ( 74980 5440 ) FS ;
    - next_inv_1_39 gusset__inv_1 + FIXED ( 76820 5440 ) FS ;
    - next_inv_1_40 gusset__inv_1 + FIXED ( 78660 5440 ) FS ;
    - next_inv_1_41 gusset__inv_1 + FIXED ( 80500 5440 ) FS ;
    - next_inv_1_42 gusset__inv_1 + FIXED ( 82340 5440 ) FS ;
    - next_inv_1_43 gusset__inv_1 + FIXED ( 84180 5440 ) FS ;
    - next_inv_1_44 gusset__inv_1 + FIXED ( 86020 5440 ) FS ;
    - next_inv_1_45 gusset__inv_1 + FIXED ( 87860 5440 ) FS ;
    - next_inv_1_46 gusset__inv_1 + FIXED ( 89700 5440 ) FS ;
    - next_inv_1_47 gusset__inv_1 + FIXED ( 91540 5440 ) FS ;
    - next_inv_1_48 gusset__inv_1 + FIXED ( 93380 5440 ) FS ;
    - next_inv_1_49 gusset__inv_1 + FIXED ( 95220 5440 ) FS ;
    - next_inv_1_50 gusset__inv_1 + FIXED ( 3220 8160 ) N ;
    - next_inv_1_51 gusset__inv_1 + FIXED ( 5060 8160 ) N ;
    - next_inv_1_52 gusset__inv_1 + FIXED ( 6900 8160 ) N ;
    - next_inv_1_53 gusset__inv_1 + FIXED ( 8740 8160 ) N ;
    - next_inv_1_54 gusset__inv_1 + FIXED ( 10580 8160 ) N ;
    - next_inv_1_55 gusset__inv_1 + FIXED ( 12420 8160 ) N ;
    - next_inv_1_56 gusset__inv_1 + FIXED ( 14260 8160 ) N ;
    - next_inv_1_57 gusset__inv_1 + FIXED ( 16100 8160 ) N ;
    - next_inv_1_58 gusset__inv_1 + FIXED ( 17940 8160 ) N ;
    - next_inv_1_59 gusset__inv_1 + FIXED ( 19780 8160 ) N ;
    - next_inv_1_60 gusset__inv_1 + FIXED ( 21620 8160 ) N ;
    - next_inv_1_61 gusset__inv_1 + FIXED ( 23460 8160 ) N ;
    - next_inv_1_62 gusset__inv_1 + FIXED ( 25300 8160 ) N ;
    - next_inv_1_63 gusset__inv_1 + FIXED ( 27140 8160 ) N ;
    - next_inv_1_64 gusset__inv_1 + FIXED ( 28980 8160 ) N ;
    - next_inv_1_65 gusset__inv_1 + FIXED ( 30820 8160 ) N ;
    - next_inv_1_66 gusset__inv_1 + FIXED ( 32660 8160 ) N ;
    - next_inv_1_67 gusset__inv_1 + FIXED ( 34500 8160 ) N ;
    - next_inv_1_68 gusset__inv_1 + FIXED ( 36340 8160 ) N ;
    - next_inv_1_69 gusset__inv_1 + FIXED ( 38180 8160 ) N ;
    - next_inv_1_70 gusset__inv_1 + FIXED ( 40020 8160 ) N ;
    - next_inv_1_71 gusset__inv_1 + FIXED ( 41860 8160 ) N ;
    - next_inv_1_72 gusset__inv_1 + FIXED ( 43700 8160 ) N ;
    - next_inv_1_73 gusset__inv_1 + FIXED ( 45540 8160 ) N ;
    - next_inv_1_74 gusset__inv_1 + FIXED ( 47380 8160 ) N ;
    - next_inv_1_75 gusset__inv_1 + FIXED ( 56120 8160 ) N ;
    - next_inv_1_76 gusset__inv_1 + FIXED ( 57960 8160 ) N ;
    - next_inv_1_77 gusset__inv_1 + FIXED ( 59800 8160 ) N ;
    - next_inv_1_78 gusset__inv_1 + FIXED ( 61640 8160 ) N ;
    - next_inv_1_79 gusset__inv_1 + FIXED ( 63480 8160 ) N ;
    - next_inv_1_80 gusset__inv_1 + FIXED ( 65320 8160 ) N ;
    - next_inv_1_81 gusset__inv_1 + FIXED ( 67160 8160 ) N ;
    - next_inv_1_82 gusset__inv_1 + FIXED ( 69000 8160 ) N ;
    - next_inv_1_83 gusset__inv_1 + FIXED ( 70840 8160 ) N ;
    - next_inv_1_84 gusset__inv_1 + FIXED ( 72680 8160 ) N ;
    - next_inv_1_85 gusset__inv_1 + FIXED ( 74520 8160 ) N ;
    - next_inv_1_86 gusset__inv_1 + FIXED ( 76360 8160 ) N ;
    - next_inv_1_87 gusset__inv_1 + FIXED ( 78200 8160 ) N ;
    - next_inv_1_88 gusset__inv_1 + FIXED ( 80040 8160 ) N ;
    - next_inv_1_89 gusset__inv_1 + FIXED ( 81880 8160 ) N ;
    - next_inv_1_90 gusset__inv_1 + FIXED ( 83720 8160 ) N ;
    - next_inv_1_91 gusset__inv_1 + FIXED ( 85560 8160 ) N ;
    - next_inv_1_92 gusset__inv_1 + FIXED ( 87400 8160 ) N ;
    - next_inv_1_93 gusset__inv_1 + FIXED ( 89240 8160 ) N ;
    - next_inv_1_94 gusset__inv_1 + FIXED ( 91080 8160 ) N ;
    - next_inv_1_95 gusset__inv_1 + FIXED ( 92920 8160 ) N ;
    - next_inv_1_96 gusset__inv_1 + FIXED ( 94760 8160 ) N ;
    - next_inv_1_97 gusset__inv_1 + FIXED ( 3220 10880 ) FS ;
    - next_inv_1_98 gusset__inv_1 + FIXED ( 5060 10880 ) FS ;
    - next_inv_1_99 gusset__inv_1 + FIXED ( 6900 10880 ) FS ;
    - next_inv_1_100 gusset__inv_1 + FIXED ( 8740 10880 ) FS ;
    - next_inv_1_101 gusset__inv_1 + FIXED ( 10580 10880 ) FS ;
    - next_inv_1_102 gusset__inv_1 + FIXED ( 12420 10880 ) FS ;
    - next_inv_1_103 gusset__inv_1 + FIXED ( 14260 10880 ) FS ;
    - next_inv_1_104 gusset__inv_1 + FIXED ( 16100 10880 ) FS ;
    - next_inv_1_105 gusset__inv_1 + FIXED ( 17940 10880 ) FS ;
    - next_inv_1_106 gusset__inv_1 + FIXED ( 19780 10880 ) FS ;
    - next_inv_1_107 gusset__inv_1 + FIXED ( 21620 10880 ) FS ;
    - next_inv_1_108 gusset__inv_1 + FIXED ( 23460 10880 ) FS ;
    - next_inv_1_109 gusset__inv_1 + FIXED ( 25300 10880 ) FS ;
    - next_inv_1_110 gusset__inv_1 + FIXED ( 27140 10880 ) FS ;
    - next_inv_1_111 gusset__inv_1 + FIXED ( 28980 10880 ) FS ;
    - next_inv_1_112 gusset__inv_1 + FIXED ( 30820 10880 ) FS ;
    - next_inv_1_113 gusset__inv_1 + FIXED ( 32660 10880 ) FS ;
    - next_inv_1_114 gusset__inv_1 + FIXED ( 34500 10880 ) FS ;
    - next_inv_1_115 gusset__inv_1 + FIXED ( 36340 10880 ) FS ;
    - next_inv_1_116 gusset__inv_1 + FIXED ( 38180 10880 ) FS ;
    - next_inv_1_117 gusset__inv_1 + FIXED ( 40020 10880 ) FS ;
    - next_inv_1_118 gusset__inv_1 + FIXED ( 41860 10880 ) FS ;
    - next_inv_1_119 gusset__inv_1 + FIXED ( 43700 10880 ) FS ;
    - next_inv_1_120 gusset__inv_1 + FIXED ( 45540 10880 ) FS ;
    - next_inv_1_121 gusset__inv_1 + FIXED ( 47380 10880 ) FS ;
    - next_inv_1_122 gusset__inv_1 + FIXED ( 56120 10880 ) FS ;
    - next_inv_1_123 gusset__inv_1 + FIXED ( 57960 10880 ) FS ;
    - next_inv_1_124 gusset__inv_1 + FIXED ( 59800 10880 ) FS ;
    - next_inv_1_125 gusset__inv_1 + FIXED ( 61640 10880 ) FS ;
    - next_inv_1_126 gusset__inv_1 + FIXED ( 63480 10880 ) FS ;
    - next_inv_1_127 gusset__inv_1 + FIXED ( 65320 10880 ) FS ;
    - next_inv_1_128 gusset__inv_1 + FIXED ( 67160 10880 ) FS ;
    - next_inv_1_129 gusset__inv_1 + FIXED ( 69000 10880 ) FS ;
    - next_inv_1_130 gusset__inv_1 + FIXED ( 70840 10880 ) FS ;
    - next_inv_1_131 gusset__inv_1 + FIXED ( 72680 10880 ) FS ;
    - next_inv_1_132 gusset__inv_1 + FIXED ( 74520 10880 ) FS ;
    - next_inv_1_133 gusset__inv_1 + FIXED ( 76360 10880 ) FS ;
    - next_inv_1_134 gusset__inv_1 + FIXED ( 78200 10880 ) FS ;
    - next_inv_1_135 gusset__inv_1 + FIXED ( 80040 10880 ) FS ;
    - next_inv_1_136 gusset__inv_1 + FIXED ( 81880 10880 ) FS ;
    - next_inv_1_137 gusset__inv_1 + FIXED ( 83720 10880 ) FS ;
    - next_inv_1_138 gusset__inv_1 + FIXED ( 85560 10880 ) FS ;
    - next_inv_1_139 gusset__inv_1 + FIXED ( 87400 10880 ) FS ;
    - next_inv_1_140 gusset__inv_1 + FIXED ( 89240 10880 ) FS ;
    - next_inv_1_141 gusset__inv_1 + FIXED ( 91080 10880 ) FS ;
    - next_inv_1_142 gusset__inv_1 + FIXED ( 92920 10880 ) FS ;
    - next_inv_1_143 gusset__inv_1 + FIXED ( 94760 10880 ) FS ;
    - next_inv_1_144 gusset__inv_1 + FIXED ( 3220 13600 ) N ;
    - next_inv_1_145 gusset__inv_1 + FIXED ( 5060 13600 ) N ;
    - next_inv_1_146 gusset__inv_1 + FIXED ( 6900 13600 ) N ;
    - next_inv_1_147 gusset__inv_1 + FIXED ( 8740 13600 ) N ;
    - next_inv_1_148 gusset__inv_1 + FIXED ( 10580 13600 ) N ;
    - next_inv_1_149 gusset__inv_1 + FIXED ( 12420 13600 ) N ;
    - next_inv_1_150 gusset__inv_1 + FIXED ( 14260 13600 ) N ;
    - next_inv_1_151 gusset__inv_1 + FIXED ( 16100 13600 ) N ;
    - next_inv_1_152 gusset__inv_1 + FIXED ( 17940 13600 ) N ;
    - next_inv_1_153 gusset__inv_1 + FIXED ( 19780 13600 ) N ;
    - next_inv_1_154 gusset__inv_1 + FIXED ( 21620 13600 ) N ;
    - next_inv_1_155 gusset__inv_1 + FIXED ( 23460 13600 ) N ;
    - next_inv_1_156 gusset__inv_1 + FIXED ( 25300 13600 ) N ;
    - next_inv_1_157 gusset__inv_1 + FIXED ( 27140 13600 ) N ;
    - next_inv_1_158 gusset__inv_1 + FIXED ( 28980 13600 ) N ;
    - next_inv_1_159 gusset__inv_1 + FIXED ( 30820 13600 ) N ;
    - next_inv_1_160 gusset__inv_1 + FIXED ( 32660 13600 ) N ;
    - next_inv_1_161 gusset__inv_1 + FIXED ( 34500 13600 ) N ;
    - next_inv_1_162 gusset__inv_1 + FIXED ( 36340 13600 ) N ;
    - next_inv_1_163 gusset__inv_1 + FIXED ( 38180 13600 ) N ;
    - next_inv_1_164 gusset__inv_1 + FIXED ( 40020 13600 ) N ;
    - next_inv_1_165 gusset__inv_1 + FIXED ( 41860 13600 ) N ;
    - next_inv_1_166 gusset__inv_1 + FIXED ( 43700 13600 ) N ;
    - next_inv_1_167 gusset__inv_1 + FIXED ( 45540 13600 ) N ;
    - next_inv_1_168 gusset__inv_1 + FIXED ( 47380 13600 ) N ;
    - next_inv_1_169 gusset__inv_1 + FIXED ( 51060 13600 ) N ;
    - next_inv_1_170 gusset__inv_1 + FIXED ( 52900 13600 ) N ;
    - next_inv_1_171 gusset__inv_1 + FIXED ( 54740 13600 ) N ;
    - next_inv_1_172 gusset__inv_1 + FIXED ( 56580 13600 ) N ;
    - next_inv_1_173 gusset__inv_1 + FIXED ( 58420 13600 ) N ;
    - next_inv_1_174 gusset__inv_1 + FIXED ( 60260 13600 ) N ;
    - next_inv_1_175 gusset__inv_1 + FIXED ( 62100 13600 ) N ;
    - next_inv_1_176 gusset__inv_1 + FIXED ( 63940 13600 ) N ;
    - next_inv_1_177 gusset__inv_1 + FIXED ( 65780 13600 ) N ;
    - next_inv_1_178 gusset__inv_1 + FIXED ( 67620 13600 ) N ;
    - next_inv_1_179 gusset__inv_1 + FIXED ( 69460 13600 ) N ;
    - next_inv_1_180 gusset__inv_1 + FIXED ( 71300 13600 ) N ;
    - next_inv_1_181 gusset__inv_1 + FIXED ( 73140 13600 ) N ;
    - next_inv_1_182 gusset__inv_1 + FIXED ( 74980 13600 ) N ;
    - next_inv_1_183 gusset__inv_1 + FIXED ( 76820 13600 ) N ;
    - next_inv_1_184 gusset__inv_1 + FIXED ( 78660 13600 ) N ;
    - next_inv_1_185 gusset__inv_1 + FIXED ( 80500 13600 ) N ;
    - next_inv_1_186 gusset__inv_1 + FIXED ( 82340 13600 ) N ;
    - next_inv_1_187 gusset__inv_1 + FIXED ( 84180 13600 ) N ;
    - next_inv_1_188 gusset__inv_1 + FIXED ( 86020 13600 ) N ;
    - next_inv_1_189 gusset__inv_1 + FIXED ( 87860 13600 ) N ;
    - next_inv_1_190 gusset__inv_1 + FIXED ( 89700 13600 ) N ;
    - next_inv_1_191 gusset__inv_1 + FIXED ( 91540 13600 ) N ;
    - next_inv_1_192 gusset__inv_1 + FIXED ( 93380 13600 ) N ;
END COMPONENTS
PINS 1 ;
    - VSS + NET VSS + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met2 ( -230 -500 ) ( 230 500 )
        + FIXED ( 100050 500 ) N ;
END PINS
SPECIALNETS 2 ;
    - VSS ( PIN VSS ) ( * VNB ) ( * VSS ) ( tap_0_0 VGND ) ( tap_0_104 VGND ) ( tap_0_207 VGND ) ( tap_5_0 VGND ) ( tap_5_104 VGND ) ( tap_5_207 VGND ) + USE GROUND
      + ROUTED met1 0 + SHAPE STRIPE ( 2990 2720 ) M1M2_PR
      NEW met1 0 + SHAPE STRIPE ( 2990 19040 ) M1M2_PR
      NEW met2 260 + SHAPE STRIPE ( 2990 2720 ) ( 2990 19040 )
      NEW met1 0 + SHAPE STRIPE ( 50830 2720 ) M1M2_PR
      NEW met1 0 + SHAPE STRIPE ( 50830 19040 ) M1M2_PR
      NEW met2 260 + SHAPE STRIPE ( 50830 2720 ) ( 50830 8160 )
      NEW met2 260 + SHAPE STRIPE ( 50830 13600 ) ( 50830 19040 )
      NEW met1 0 + SHAPE STRIPE ( 98210 2720 ) M1M2_PR
      NEW met1 0 + SHAPE STRIPE ( 98210 19040 ) M1M2_PR
      NEW met2 260 + SHAPE STRIPE ( 98210 2720 ) ( 98210 19040 )
      NEW met1 0 + SHAPE STRIPE ( 100050 2720 ) M1M2_PR
      NEW met1 0 + SHAPE STRIPE ( 100050 19040 ) M1M2_PR
      NEW met2 460 + SHAPE STRIPE ( 100050 0 ) ( 100050 19280 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 2760 2720 ) ( 100280 2720 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 2760 19040 ) ( 100280 19040 ) ;
    - VGND_GATED_0 ( footer_2_102 VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 2760 8160 ) ( 98440 8160 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 2760 13600 ) ( 98440 13600 ) ;
END SPECIALNETS
END DESIGN
