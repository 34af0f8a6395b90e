.subckt nosval_divider vref vcmtap vtgt trim3 trim2 trim1 trim0 pwrdn vdd vss

* string from its foot to vref, 200 equal units
xr1 string_foot s1 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr2 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr3 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr4 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr5 s4 s5 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr6 s5 s6 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr7 s6 s7 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr8 s7 s8 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr9 s8 s9 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr10 s9 s10 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr11 s10 s11 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr12 s11 s12 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr13 s12 s13 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr14 s13 s14 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr15 s14 s15 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr16 s15 s16 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr17 s16 s17 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr18 s17 s18 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr19 s18 s19 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr20 s19 s20 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr21 s20 s21 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr22 s21 s22 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr23 s22 s23 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr24 s23 s24 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr25 s24 s25 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr26 s25 s26 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr27 s26 s27 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr28 s27 s28 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr29 s28 s29 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr30 s29 s30 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr31 s30 s31 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr32 s31 s32 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr33 s32 s33 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr34 s33 s34 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr35 s34 s35 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr36 s35 s36 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr37 s36 s37 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr38 s37 s38 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr39 s38 s39 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr40 s39 s40 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr41 s40 s41 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr42 s41 s42 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr43 s42 s43 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr44 s43 s44 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr45 s44 s45 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr46 s45 s46 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr47 s46 s47 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr48 s47 s48 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr49 s48 s49 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr50 s49 s50 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr51 s50 s51 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr52 s51 s52 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr53 s52 s53 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr54 s53 s54 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr55 s54 s55 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr56 s55 s56 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr57 s56 s57 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr58 s57 s58 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr59 s58 s59 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr60 s59 s60 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr61 s60 s61 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr62 s61 s62 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr63 s62 s63 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr64 s63 s64 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr65 s64 s65 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr66 s65 s66 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr67 s66 s67 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr68 s67 s68 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr69 s68 s69 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr70 s69 s70 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr71 s70 s71 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr72 s71 s72 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr73 s72 s73 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr74 s73 s74 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr75 s74 s75 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr76 s75 s76 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr77 s76 s77 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr78 s77 s78 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr79 s78 s79 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr80 s79 s80 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr81 s80 s81 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr82 s81 s82 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr83 s82 s83 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr84 s83 s84 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr85 s84 s85 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr86 s85 s86 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr87 s86 s87 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr88 s87 s88 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr89 s88 s89 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr90 s89 s90 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr91 s90 s91 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr92 s91 s92 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr93 s92 s93 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr94 s93 s94 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr95 s94 s95 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr96 s95 s96 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr97 s96 s97 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr98 s97 s98 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr99 s98 s99 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr100 s99 vcmtap vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr101 vcmtap s101 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr102 s101 s102 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr103 s102 s103 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr104 s103 s104 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr105 s104 s105 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr106 s105 s106 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr107 s106 s107 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr108 s107 s108 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr109 s108 s109 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr110 s109 s110 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr111 s110 s111 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr112 s111 s112 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr113 s112 s113 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr114 s113 s114 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr115 s114 s115 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr116 s115 s116 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr117 s116 s117 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr118 s117 s118 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr119 s118 s119 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr120 s119 s120 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr121 s120 s121 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr122 s121 s122 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr123 s122 s123 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr124 s123 s124 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr125 s124 s125 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr126 s125 s126 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr127 s126 s127 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr128 s127 s128 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr129 s128 s129 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr130 s129 s130 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr131 s130 s131 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr132 s131 s132 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr133 s132 s133 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr134 s133 s134 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr135 s134 s135 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr136 s135 s136 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr137 s136 s137 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr138 s137 s138 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr139 s138 s139 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr140 s139 s140 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr141 s140 s141 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr142 s141 s142 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr143 s142 s143 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr144 s143 s144 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr145 s144 s145 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr146 s145 s146 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr147 s146 s147 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr148 s147 s148 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr149 s148 s149 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr150 s149 s150 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr151 s150 s151 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr152 s151 s152 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr153 s152 s153 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr154 s153 s154 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr155 s154 s155 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr156 s155 s156 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr157 s156 s157 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr158 s157 s158 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr159 s158 s159 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr160 s159 s160 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr161 s160 s161 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr162 s161 s162 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr163 s162 s163 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr164 s163 s164 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr165 s164 s165 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr166 s165 s166 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr167 s166 s167 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr168 s167 s168 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr169 s168 s169 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr170 s169 s170 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr171 s170 s171 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr172 s171 s172 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr173 s172 s173 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr174 s173 s174 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr175 s174 s175 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr176 s175 s176 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr177 s176 s177 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr178 s177 s178 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr179 s178 s179 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr180 s179 s180 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr181 s180 s181 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr182 s181 s182 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr183 s182 s183 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr184 s183 s184 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr185 s184 s185 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr186 s185 s186 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr187 s186 s187 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr188 s187 s188 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr189 s188 s189 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr190 s189 s190 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr191 s190 s191 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr192 s191 s192 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr193 s192 s193 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr194 s193 s194 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr195 s194 s195 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr196 s195 s196 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr197 s196 s197 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr198 s197 s198 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr199 s198 s199 vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua
xr200 s199 vref vss sky130_fd_pr__res_high_po w=1.41 l=10 ; unit: 1.41 um wide for matching, 10 um long for 2.3 ua

* string switch, off in power-down
xpinvpwrdn string_on pwrdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives only the switch gate, twice n for balance
xninvpwrdn string_on pwrdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only the switch gate
xnswitch string_foot string_on vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 um for about 100 ohm, 0.02 % of the string, at every corner

* bit complements
xpinv3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives only switch gates, twice n for balance
xninv3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only switch gates
xpinv2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives only switch gates, twice n for balance
xninv2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only switch gates
xpinv1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives only switch gates, twice n for balance
xninv1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only switch gates
xpinv0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives only switch gates, twice n for balance
xninv0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only switch gates

* level of trim0, taps s171 to s186
* Code 1000 selects s179, 474 mV above the vcm tap. The detector's crest and the path add about
* 20 mV, so the amplitude's spread with mismatch sits in the middle of the range.
xn0_0l s171 trim0_b m0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_0l s171 trim0 m0_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_0h s172 trim0 m0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_0h s172 trim0_b m0_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_1l s173 trim0_b m0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_1l s173 trim0 m0_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_1h s174 trim0 m0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_1h s174 trim0_b m0_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_2l s175 trim0_b m0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_2l s175 trim0 m0_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_2h s176 trim0 m0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_2h s176 trim0_b m0_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_3l s177 trim0_b m0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_3l s177 trim0 m0_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_3h s178 trim0 m0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_3h s178 trim0_b m0_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_4l s179 trim0_b m0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_4l s179 trim0 m0_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_4h s180 trim0 m0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_4h s180 trim0_b m0_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_5l s181 trim0_b m0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_5l s181 trim0 m0_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_5h s182 trim0 m0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_5h s182 trim0_b m0_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_6l s183 trim0_b m0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_6l s183 trim0 m0_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_6h s184 trim0 m0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_6h s184 trim0_b m0_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_7l s185 trim0_b m0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_7l s185 trim0 m0_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_7h s186 trim0 m0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_7h s186 trim0_b m0_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch

* level of trim1
xn1_0l m0_0 trim1_b m1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp1_0l m0_0 trim1 m1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn1_0h m0_1 trim1 m1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp1_0h m0_1 trim1_b m1_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn1_1l m0_2 trim1_b m1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp1_1l m0_2 trim1 m1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn1_1h m0_3 trim1 m1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp1_1h m0_3 trim1_b m1_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn1_2l m0_4 trim1_b m1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp1_2l m0_4 trim1 m1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn1_2h m0_5 trim1 m1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp1_2h m0_5 trim1_b m1_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn1_3l m0_6 trim1_b m1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp1_3l m0_6 trim1 m1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn1_3h m0_7 trim1 m1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp1_3h m0_7 trim1_b m1_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch

* level of trim2
xn2_0l m1_0 trim2_b m2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp2_0l m1_0 trim2 m2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn2_0h m1_1 trim2 m2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp2_0h m1_1 trim2_b m2_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn2_1l m1_2 trim2_b m2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp2_1l m1_2 trim2 m2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn2_1h m1_3 trim2 m2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp2_1h m1_3 trim2_b m2_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch

* level of trim3
xn3_0l m2_0 trim3_b vtgt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp3_0l m2_0 trim3 vtgt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn3_0h m2_1 trim3 vtgt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp3_0h m2_1 trim3_b vtgt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch

.ends nosval_divider
