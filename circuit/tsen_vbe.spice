.subckt tsen_vbe vdd vss ve1 pbias pcas ncas trim0 trim1 trim2 trim3 trim4 pvbe

* input pair, n-well on the common source
xmtail cs pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmin1 f1 fbi cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin2 f2 ve1 cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sink bias
xmref rp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmrefc nbias pcas rp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folded branches
xmsink1 f1 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsink2 f2 nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfc1 x1 ncas f1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfc2 pvbe ncas f2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load uncascoded, so that pvbe reaches vdd - 0.2 v at ff and 110 c
xml1 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xml2 pvbe x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loop break for the stability bench, which sets its ac magnitude
vloop fbi fb dc 0

* output device, whose gate load with the copy in tsen_steer is the dominant pole
xmvbe t31 pvbe vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=20 ad=92.8 as=92.8 pd=640.6 ps=640.6

* r2: 203 segments to tap 0, one segment a tap above it
xr2_1 s1 vss vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_2 s2 s1 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_3 s3 s2 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_4 s4 s3 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_5 s5 s4 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_6 s6 s5 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_7 s7 s6 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_8 s8 s7 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_9 s9 s8 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_10 s10 s9 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_11 s11 s10 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_12 s12 s11 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_13 s13 s12 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_14 s14 s13 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_15 s15 s14 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_16 s16 s15 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_17 s17 s16 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_18 s18 s17 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_19 s19 s18 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_20 s20 s19 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_21 s21 s20 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_22 s22 s21 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_23 s23 s22 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_24 s24 s23 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_25 s25 s24 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_26 s26 s25 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_27 s27 s26 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_28 s28 s27 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_29 s29 s28 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_30 s30 s29 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_31 s31 s30 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_32 s32 s31 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_33 s33 s32 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_34 s34 s33 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_35 s35 s34 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_36 s36 s35 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_37 s37 s36 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_38 s38 s37 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_39 s39 s38 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_40 s40 s39 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_41 s41 s40 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_42 s42 s41 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_43 s43 s42 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_44 s44 s43 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_45 s45 s44 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_46 s46 s45 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_47 s47 s46 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_48 s48 s47 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_49 s49 s48 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_50 s50 s49 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_51 s51 s50 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_52 s52 s51 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_53 s53 s52 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_54 s54 s53 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_55 s55 s54 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_56 s56 s55 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_57 s57 s56 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_58 s58 s57 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_59 s59 s58 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_60 s60 s59 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_61 s61 s60 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_62 s62 s61 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_63 s63 s62 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_64 s64 s63 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_65 s65 s64 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_66 s66 s65 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_67 s67 s66 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_68 s68 s67 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_69 s69 s68 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_70 s70 s69 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_71 s71 s70 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_72 s72 s71 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_73 s73 s72 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_74 s74 s73 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_75 s75 s74 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_76 s76 s75 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_77 s77 s76 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_78 s78 s77 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_79 s79 s78 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_80 s80 s79 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_81 s81 s80 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_82 s82 s81 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_83 s83 s82 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_84 s84 s83 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_85 s85 s84 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_86 s86 s85 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_87 s87 s86 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_88 s88 s87 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_89 s89 s88 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_90 s90 s89 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_91 s91 s90 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_92 s92 s91 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_93 s93 s92 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_94 s94 s93 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_95 s95 s94 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_96 s96 s95 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_97 s97 s96 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_98 s98 s97 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_99 s99 s98 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_100 s100 s99 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_101 s101 s100 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_102 s102 s101 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_103 s103 s102 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_104 s104 s103 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_105 s105 s104 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_106 s106 s105 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_107 s107 s106 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_108 s108 s107 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_109 s109 s108 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_110 s110 s109 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_111 s111 s110 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_112 s112 s111 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_113 s113 s112 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_114 s114 s113 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_115 s115 s114 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_116 s116 s115 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_117 s117 s116 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_118 s118 s117 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_119 s119 s118 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_120 s120 s119 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_121 s121 s120 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_122 s122 s121 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_123 s123 s122 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_124 s124 s123 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_125 s125 s124 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_126 s126 s125 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_127 s127 s126 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_128 s128 s127 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_129 s129 s128 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_130 s130 s129 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_131 s131 s130 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_132 s132 s131 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_133 s133 s132 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_134 s134 s133 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_135 s135 s134 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_136 s136 s135 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_137 s137 s136 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_138 s138 s137 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_139 s139 s138 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_140 s140 s139 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_141 s141 s140 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_142 s142 s141 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_143 s143 s142 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_144 s144 s143 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_145 s145 s144 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_146 s146 s145 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_147 s147 s146 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_148 s148 s147 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_149 s149 s148 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_150 s150 s149 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_151 s151 s150 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_152 s152 s151 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_153 s153 s152 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_154 s154 s153 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_155 s155 s154 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_156 s156 s155 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_157 s157 s156 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_158 s158 s157 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_159 s159 s158 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_160 s160 s159 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_161 s161 s160 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_162 s162 s161 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_163 s163 s162 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_164 s164 s163 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_165 s165 s164 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_166 s166 s165 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_167 s167 s166 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_168 s168 s167 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_169 s169 s168 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_170 s170 s169 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_171 s171 s170 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_172 s172 s171 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_173 s173 s172 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_174 s174 s173 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_175 s175 s174 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_176 s176 s175 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_177 s177 s176 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_178 s178 s177 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_179 s179 s178 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_180 s180 s179 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_181 s181 s180 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_182 s182 s181 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_183 s183 s182 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_184 s184 s183 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_185 s185 s184 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_186 s186 s185 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_187 s187 s186 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_188 s188 s187 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_189 s189 s188 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_190 s190 s189 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_191 s191 s190 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_192 s192 s191 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_193 s193 s192 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_194 s194 s193 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_195 s195 s194 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_196 s196 s195 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_197 s197 s196 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_198 s198 s197 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_199 s199 s198 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_200 s200 s199 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_201 s201 s200 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_202 s202 s201 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_203 t0 s202 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_204 t1 t0 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_205 t2 t1 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_206 t3 t2 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_207 t4 t3 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_208 t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_209 t6 t5 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_210 t7 t6 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_211 t8 t7 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_212 t9 t8 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_213 t10 t9 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_214 t11 t10 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_215 t12 t11 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_216 t13 t12 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_217 t14 t13 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_218 t15 t14 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_219 t16 t15 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_220 t17 t16 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_221 t18 t17 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_222 t19 t18 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_223 t20 t19 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_224 t21 t20 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_225 t22 t21 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_226 t23 t22 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_227 t24 t23 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_228 t25 t24 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_229 t26 t25 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_230 t27 t26 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_231 t28 t27 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_232 t29 t28 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_233 t30 t29 vss sky130_fd_pr__res_high_po w=1.41 l=12.5
xr2_234 t31 t30 vss sky130_fd_pr__res_high_po w=1.41 l=12.5

* trim inverters
xmib0p tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib0n tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmit0p tt0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmit0n tt0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmib1p tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib1n tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmit1p tt1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmit1n tt1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmib2p tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib2n tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmit2p tt2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmit2n tt2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmib3p tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib3n tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmit3p tt3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmit3n tt3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmib4p tb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmib4n tb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmit4p tt4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmit4n tt4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tap mux, a larger code selects a lower tap
xms0_0ln m0_0 tt0 t0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_0lp m0_0 tb0 t0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_0hn m0_0 tb0 t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_0hp m0_0 tt0 t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_1ln m0_1 tt0 t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_1lp m0_1 tb0 t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_1hn m0_1 tb0 t3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_1hp m0_1 tt0 t3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_2ln m0_2 tt0 t4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_2lp m0_2 tb0 t4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_2hn m0_2 tb0 t5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_2hp m0_2 tt0 t5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_3ln m0_3 tt0 t6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_3lp m0_3 tb0 t6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_3hn m0_3 tb0 t7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_3hp m0_3 tt0 t7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_4ln m0_4 tt0 t8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_4lp m0_4 tb0 t8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_4hn m0_4 tb0 t9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_4hp m0_4 tt0 t9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_5ln m0_5 tt0 t10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_5lp m0_5 tb0 t10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_5hn m0_5 tb0 t11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_5hp m0_5 tt0 t11 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_6ln m0_6 tt0 t12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_6lp m0_6 tb0 t12 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_6hn m0_6 tb0 t13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_6hp m0_6 tt0 t13 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_7ln m0_7 tt0 t14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_7lp m0_7 tb0 t14 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_7hn m0_7 tb0 t15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_7hp m0_7 tt0 t15 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_8ln m0_8 tt0 t16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_8lp m0_8 tb0 t16 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_8hn m0_8 tb0 t17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_8hp m0_8 tt0 t17 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_9ln m0_9 tt0 t18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_9lp m0_9 tb0 t18 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_9hn m0_9 tb0 t19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_9hp m0_9 tt0 t19 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_10ln m0_10 tt0 t20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_10lp m0_10 tb0 t20 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_10hn m0_10 tb0 t21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_10hp m0_10 tt0 t21 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_11ln m0_11 tt0 t22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_11lp m0_11 tb0 t22 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_11hn m0_11 tb0 t23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_11hp m0_11 tt0 t23 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_12ln m0_12 tt0 t24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_12lp m0_12 tb0 t24 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_12hn m0_12 tb0 t25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_12hp m0_12 tt0 t25 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_13ln m0_13 tt0 t26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_13lp m0_13 tb0 t26 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_13hn m0_13 tb0 t27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_13hp m0_13 tt0 t27 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_14ln m0_14 tt0 t28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_14lp m0_14 tb0 t28 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_14hn m0_14 tb0 t29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_14hp m0_14 tt0 t29 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_15ln m0_15 tt0 t30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_15lp m0_15 tb0 t30 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_15hn m0_15 tb0 t31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms0_15hp m0_15 tt0 t31 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_0ln m1_0 tt1 m0_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_0lp m1_0 tb1 m0_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_0hn m1_0 tb1 m0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_0hp m1_0 tt1 m0_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_1ln m1_1 tt1 m0_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_1lp m1_1 tb1 m0_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_1hn m1_1 tb1 m0_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_1hp m1_1 tt1 m0_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_2ln m1_2 tt1 m0_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_2lp m1_2 tb1 m0_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_2hn m1_2 tb1 m0_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_2hp m1_2 tt1 m0_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_3ln m1_3 tt1 m0_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_3lp m1_3 tb1 m0_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_3hn m1_3 tb1 m0_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_3hp m1_3 tt1 m0_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_4ln m1_4 tt1 m0_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_4lp m1_4 tb1 m0_8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_4hn m1_4 tb1 m0_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_4hp m1_4 tt1 m0_9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_5ln m1_5 tt1 m0_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_5lp m1_5 tb1 m0_10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_5hn m1_5 tb1 m0_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_5hp m1_5 tt1 m0_11 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_6ln m1_6 tt1 m0_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_6lp m1_6 tb1 m0_12 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_6hn m1_6 tb1 m0_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_6hp m1_6 tt1 m0_13 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_7ln m1_7 tt1 m0_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_7lp m1_7 tb1 m0_14 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_7hn m1_7 tb1 m0_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_7hp m1_7 tt1 m0_15 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_0ln m2_0 tt2 m1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_0lp m2_0 tb2 m1_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_0hn m2_0 tb2 m1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_0hp m2_0 tt2 m1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_1ln m2_1 tt2 m1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_1lp m2_1 tb2 m1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_1hn m2_1 tb2 m1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_1hp m2_1 tt2 m1_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_2ln m2_2 tt2 m1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_2lp m2_2 tb2 m1_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_2hn m2_2 tb2 m1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_2hp m2_2 tt2 m1_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_3ln m2_3 tt2 m1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_3lp m2_3 tb2 m1_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_3hn m2_3 tb2 m1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_3hp m2_3 tt2 m1_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3_0ln m3_0 tt3 m2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3_0lp m3_0 tb3 m2_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3_0hn m3_0 tb3 m2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3_0hp m3_0 tt3 m2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3_1ln m3_1 tt3 m2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3_1lp m3_1 tb3 m2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3_1hn m3_1 tb3 m2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3_1hp m3_1 tt3 m2_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4_0ln fb tt4 m3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4_0lp fb tb4 m3_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4_0hn fb tb4 m3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4_0hp fb tt4 m3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tsen_vbe
