* ----------------------------------------------------------------------------
* cdac.sp   one DAC side, typed out by blocks/cdac.py
* ----------------------------------------------------------------------------
* Generated file: edit blocks/cdac.py and run it again.

.subckt cdac VREF VSS TOP D1 D2 D3 D4 D5 D6 D7 D8 D9 D10

* weight 1: 209 units
Xdrv1 VREF VSS D1 B1 dac_driver fingers=5
XC1_1 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_2 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_3 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_4 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_5 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_6 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_7 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_8 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_9 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_10 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_11 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_12 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_13 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_14 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_15 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_16 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_17 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_18 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_19 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_20 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_21 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_22 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_23 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_24 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_25 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_26 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_27 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_28 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_29 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_30 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_31 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_32 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_33 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_34 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_35 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_36 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_37 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_38 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_39 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_40 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_41 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_42 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_43 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_44 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_45 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_46 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_47 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_48 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_49 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_50 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_51 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_52 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_53 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_54 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_55 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_56 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_57 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_58 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_59 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_60 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_61 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_62 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_63 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_64 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_65 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_66 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_67 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_68 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_69 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_70 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_71 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_72 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_73 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_74 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_75 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_76 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_77 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_78 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_79 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_80 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_81 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_82 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_83 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_84 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_85 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_86 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_87 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_88 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_89 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_90 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_91 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_92 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_93 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_94 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_95 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_96 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_97 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_98 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_99 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_100 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_101 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_102 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_103 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_104 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_105 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_106 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_107 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_108 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_109 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_110 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_111 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_112 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_113 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_114 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_115 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_116 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_117 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_118 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_119 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_120 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_121 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_122 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_123 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_124 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_125 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_126 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_127 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_128 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_129 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_130 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_131 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_132 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_133 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_134 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_135 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_136 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_137 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_138 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_139 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_140 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_141 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_142 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_143 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_144 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_145 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_146 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_147 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_148 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_149 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_150 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_151 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_152 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_153 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_154 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_155 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_156 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_157 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_158 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_159 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_160 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_161 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_162 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_163 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_164 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_165 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_166 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_167 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_168 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_169 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_170 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_171 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_172 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_173 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_174 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_175 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_176 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_177 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_178 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_179 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_180 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_181 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_182 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_183 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_184 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_185 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_186 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_187 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_188 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_189 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_190 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_191 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_192 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_193 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_194 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_195 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_196 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_197 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_198 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_199 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_200 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_201 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_202 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_203 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_204 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_205 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_206 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_207 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_208 TOP B1 cap_cmim w=1.15u l=1.15u
XC1_209 TOP B1 cap_cmim w=1.15u l=1.15u

* weight 2: 147 units
Xdrv2 VREF VSS D2 B2 dac_driver fingers=4
XC2_1 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_2 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_3 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_4 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_5 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_6 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_7 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_8 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_9 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_10 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_11 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_12 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_13 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_14 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_15 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_16 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_17 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_18 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_19 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_20 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_21 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_22 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_23 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_24 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_25 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_26 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_27 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_28 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_29 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_30 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_31 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_32 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_33 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_34 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_35 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_36 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_37 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_38 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_39 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_40 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_41 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_42 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_43 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_44 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_45 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_46 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_47 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_48 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_49 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_50 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_51 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_52 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_53 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_54 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_55 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_56 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_57 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_58 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_59 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_60 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_61 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_62 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_63 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_64 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_65 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_66 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_67 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_68 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_69 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_70 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_71 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_72 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_73 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_74 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_75 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_76 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_77 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_78 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_79 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_80 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_81 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_82 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_83 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_84 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_85 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_86 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_87 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_88 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_89 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_90 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_91 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_92 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_93 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_94 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_95 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_96 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_97 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_98 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_99 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_100 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_101 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_102 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_103 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_104 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_105 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_106 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_107 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_108 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_109 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_110 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_111 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_112 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_113 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_114 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_115 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_116 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_117 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_118 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_119 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_120 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_121 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_122 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_123 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_124 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_125 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_126 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_127 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_128 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_129 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_130 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_131 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_132 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_133 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_134 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_135 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_136 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_137 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_138 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_139 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_140 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_141 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_142 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_143 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_144 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_145 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_146 TOP B2 cap_cmim w=1.15u l=1.15u
XC2_147 TOP B2 cap_cmim w=1.15u l=1.15u

* weight 3: 76 units
Xdrv3 VREF VSS D3 B3 dac_driver fingers=2
XC3_1 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_2 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_3 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_4 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_5 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_6 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_7 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_8 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_9 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_10 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_11 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_12 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_13 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_14 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_15 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_16 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_17 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_18 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_19 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_20 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_21 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_22 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_23 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_24 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_25 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_26 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_27 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_28 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_29 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_30 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_31 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_32 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_33 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_34 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_35 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_36 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_37 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_38 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_39 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_40 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_41 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_42 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_43 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_44 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_45 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_46 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_47 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_48 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_49 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_50 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_51 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_52 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_53 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_54 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_55 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_56 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_57 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_58 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_59 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_60 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_61 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_62 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_63 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_64 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_65 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_66 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_67 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_68 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_69 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_70 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_71 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_72 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_73 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_74 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_75 TOP B3 cap_cmim w=1.15u l=1.15u
XC3_76 TOP B3 cap_cmim w=1.15u l=1.15u

* weight 4: 40 units
Xdrv4 VREF VSS D4 B4 dac_driver fingers=1
XC4_1 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_2 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_3 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_4 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_5 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_6 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_7 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_8 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_9 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_10 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_11 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_12 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_13 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_14 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_15 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_16 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_17 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_18 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_19 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_20 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_21 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_22 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_23 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_24 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_25 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_26 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_27 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_28 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_29 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_30 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_31 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_32 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_33 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_34 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_35 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_36 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_37 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_38 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_39 TOP B4 cap_cmim w=1.15u l=1.15u
XC4_40 TOP B4 cap_cmim w=1.15u l=1.15u

* weight 5: 20 units
Xdrv5 VREF VSS D5 B5 dac_driver fingers=1
XC5_1 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_2 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_3 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_4 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_5 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_6 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_7 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_8 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_9 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_10 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_11 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_12 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_13 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_14 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_15 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_16 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_17 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_18 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_19 TOP B5 cap_cmim w=1.15u l=1.15u
XC5_20 TOP B5 cap_cmim w=1.15u l=1.15u

* weight 6: 8 units
Xdrv6 VREF VSS D6 B6 dac_driver fingers=1
XC6_1 TOP B6 cap_cmim w=1.15u l=1.15u
XC6_2 TOP B6 cap_cmim w=1.15u l=1.15u
XC6_3 TOP B6 cap_cmim w=1.15u l=1.15u
XC6_4 TOP B6 cap_cmim w=1.15u l=1.15u
XC6_5 TOP B6 cap_cmim w=1.15u l=1.15u
XC6_6 TOP B6 cap_cmim w=1.15u l=1.15u
XC6_7 TOP B6 cap_cmim w=1.15u l=1.15u
XC6_8 TOP B6 cap_cmim w=1.15u l=1.15u

* weight 7: 6 units
Xdrv7 VREF VSS D7 B7 dac_driver fingers=1
XC7_1 TOP B7 cap_cmim w=1.15u l=1.15u
XC7_2 TOP B7 cap_cmim w=1.15u l=1.15u
XC7_3 TOP B7 cap_cmim w=1.15u l=1.15u
XC7_4 TOP B7 cap_cmim w=1.15u l=1.15u
XC7_5 TOP B7 cap_cmim w=1.15u l=1.15u
XC7_6 TOP B7 cap_cmim w=1.15u l=1.15u

* weight 8: 3 units
Xdrv8 VREF VSS D8 B8 dac_driver fingers=1
XC8_1 TOP B8 cap_cmim w=1.15u l=1.15u
XC8_2 TOP B8 cap_cmim w=1.15u l=1.15u
XC8_3 TOP B8 cap_cmim w=1.15u l=1.15u

* weight 9: 1 units
Xdrv9 VREF VSS D9 B9 dac_driver fingers=1
XC9_1 TOP B9 cap_cmim w=1.15u l=1.15u

* weight 10: 1 units
Xdrv10 VREF VSS D10 B10 dac_driver fingers=1
XC10_1 TOP B10 cap_cmim w=1.15u l=1.15u

* dummy unit, bottom plate held at VREF
XCdummy TOP VREF cap_cmim w=1.15u l=1.15u

.ends cdac
