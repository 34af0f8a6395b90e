.subckt nosval_divider vref vcmtap vtgt trim3 trim2 trim1 trim0 vdd vss

* string from vss to vref, 136 equal units
xr1 vss s1 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr2 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr3 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr4 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr5 s4 s5 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr6 s5 s6 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr7 s6 s7 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr8 s7 s8 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr9 s8 s9 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr10 s9 s10 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr11 s10 s11 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr12 s11 s12 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr13 s12 s13 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr14 s13 s14 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr15 s14 s15 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr16 s15 s16 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr17 s16 s17 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr18 s17 s18 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr19 s18 s19 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr20 s19 s20 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr21 s20 s21 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr22 s21 s22 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr23 s22 s23 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr24 s23 s24 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr25 s24 s25 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr26 s25 s26 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr27 s26 s27 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr28 s27 s28 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr29 s28 s29 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr30 s29 s30 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr31 s30 s31 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr32 s31 s32 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr33 s32 s33 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr34 s33 s34 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr35 s34 s35 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr36 s35 s36 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr37 s36 s37 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr38 s37 s38 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr39 s38 s39 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr40 s39 s40 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr41 s40 s41 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr42 s41 s42 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr43 s42 s43 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr44 s43 s44 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr45 s44 s45 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr46 s45 s46 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr47 s46 s47 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr48 s47 s48 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr49 s48 s49 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr50 s49 s50 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr51 s50 s51 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr52 s51 s52 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr53 s52 s53 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr54 s53 s54 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr55 s54 s55 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr56 s55 s56 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr57 s56 s57 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr58 s57 s58 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr59 s58 s59 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr60 s59 s60 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr61 s60 s61 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr62 s61 s62 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr63 s62 s63 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr64 s63 s64 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr65 s64 s65 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr66 s65 s66 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr67 s66 s67 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr68 s67 vcmtap vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr69 vcmtap s69 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr70 s69 s70 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr71 s70 s71 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr72 s71 s72 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr73 s72 s73 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr74 s73 s74 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr75 s74 s75 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr76 s75 s76 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr77 s76 s77 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr78 s77 s78 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr79 s78 s79 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr80 s79 s80 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr81 s80 s81 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr82 s81 s82 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr83 s82 s83 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr84 s83 s84 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr85 s84 s85 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr86 s85 s86 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr87 s86 s87 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr88 s87 s88 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr89 s88 s89 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr90 s89 s90 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr91 s90 s91 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr92 s91 s92 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr93 s92 s93 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr94 s93 s94 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr95 s94 s95 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr96 s95 s96 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr97 s96 s97 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr98 s97 s98 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr99 s98 s99 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr100 s99 s100 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr101 s100 s101 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr102 s101 s102 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr103 s102 s103 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr104 s103 s104 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr105 s104 s105 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr106 s105 s106 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr107 s106 s107 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr108 s107 s108 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr109 s108 s109 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr110 s109 s110 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr111 s110 s111 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr112 s111 s112 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr113 s112 s113 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr114 s113 s114 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr115 s114 s115 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr116 s115 s116 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr117 s116 s117 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr118 s117 s118 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr119 s118 s119 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr120 s119 s120 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr121 s120 s121 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr122 s121 s122 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr123 s122 s123 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr124 s123 s124 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr125 s124 s125 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr126 s125 s126 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr127 s126 s127 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr128 s127 s128 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr129 s128 s129 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr130 s129 s130 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr131 s130 s131 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr132 s131 s132 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr133 s132 s133 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr134 s133 s134 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr135 s134 s135 vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua
xr136 s135 vref vss sky130_fd_pr__res_high_po w=1.41 l=14 ; unit: 1.41 um wide for matching, 14 um long for 2.5 ua

* bit complements
xpinv3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives only switch gates, twice n for balance
xninv3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only switch gates
xpinv2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives only switch gates, twice n for balance
xninv2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only switch gates
xpinv1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives only switch gates, twice n for balance
xninv1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only switch gates
xpinv0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives only switch gates, twice n for balance
xninv0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives only switch gates

* level of trim0
xn0_0l s115 trim0_b m0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_0l s115 trim0 m0_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_0h s116 trim0 m0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_0h s116 trim0_b m0_0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_1l s117 trim0_b m0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_1l s117 trim0 m0_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_1h s118 trim0 m0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_1h s118 trim0_b m0_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_2l s119 trim0_b m0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_2l s119 trim0 m0_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_2h s120 trim0 m0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_2h s120 trim0_b m0_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_3l s121 trim0_b m0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_3l s121 trim0 m0_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_3h s122 trim0 m0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_3h s122 trim0_b m0_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_4l s123 trim0_b m0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_4l s123 trim0 m0_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_4h s124 trim0 m0_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_4h s124 trim0_b m0_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_5l s125 trim0_b m0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_5l s125 trim0 m0_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_5h s126 trim0 m0_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_5h s126 trim0_b m0_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_6l s127 trim0_b m0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_6l s127 trim0 m0_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_6h s128 trim0 m0_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_6h s128 trim0_b m0_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_7l s129 trim0_b m0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_7l s129 trim0 m0_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xn0_7h s130 trim0 m0_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch
xp0_7h s130 trim0_b m0_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no dc current through the switch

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
