* Hand-runnable copy of a deck analysis/dac.tcl generates (models found through the kit's .spiceinit sourcepath):
*   cd analysis/circuits; cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .; PDK=ihp-sg13g2 ngspice -b <deck>
* Writes its .dat files into the current folder.
* DAC unit Monte Carlo (analysis/dac.tcl): 300 units, typ with the kit's per-instance mismatch
.lib cornerMOSlv.lib mos_tt_mismatch
.include dac_unit.spice
.temp 27
Iref 0 vbn 8e-05
Xb vbn 0 dac_bias
Vna na 0 0.595
Von von 0 1.2
Xu_0 na von vbn 0 dac_mc_unit
Xu_1 na von vbn 0 dac_mc_unit
Xu_2 na von vbn 0 dac_mc_unit
Xu_3 na von vbn 0 dac_mc_unit
Xu_4 na von vbn 0 dac_mc_unit
Xu_5 na von vbn 0 dac_mc_unit
Xu_6 na von vbn 0 dac_mc_unit
Xu_7 na von vbn 0 dac_mc_unit
Xu_8 na von vbn 0 dac_mc_unit
Xu_9 na von vbn 0 dac_mc_unit
Xu_10 na von vbn 0 dac_mc_unit
Xu_11 na von vbn 0 dac_mc_unit
Xu_12 na von vbn 0 dac_mc_unit
Xu_13 na von vbn 0 dac_mc_unit
Xu_14 na von vbn 0 dac_mc_unit
Xu_15 na von vbn 0 dac_mc_unit
Xu_16 na von vbn 0 dac_mc_unit
Xu_17 na von vbn 0 dac_mc_unit
Xu_18 na von vbn 0 dac_mc_unit
Xu_19 na von vbn 0 dac_mc_unit
Xu_20 na von vbn 0 dac_mc_unit
Xu_21 na von vbn 0 dac_mc_unit
Xu_22 na von vbn 0 dac_mc_unit
Xu_23 na von vbn 0 dac_mc_unit
Xu_24 na von vbn 0 dac_mc_unit
Xu_25 na von vbn 0 dac_mc_unit
Xu_26 na von vbn 0 dac_mc_unit
Xu_27 na von vbn 0 dac_mc_unit
Xu_28 na von vbn 0 dac_mc_unit
Xu_29 na von vbn 0 dac_mc_unit
Xu_30 na von vbn 0 dac_mc_unit
Xu_31 na von vbn 0 dac_mc_unit
Xu_32 na von vbn 0 dac_mc_unit
Xu_33 na von vbn 0 dac_mc_unit
Xu_34 na von vbn 0 dac_mc_unit
Xu_35 na von vbn 0 dac_mc_unit
Xu_36 na von vbn 0 dac_mc_unit
Xu_37 na von vbn 0 dac_mc_unit
Xu_38 na von vbn 0 dac_mc_unit
Xu_39 na von vbn 0 dac_mc_unit
Xu_40 na von vbn 0 dac_mc_unit
Xu_41 na von vbn 0 dac_mc_unit
Xu_42 na von vbn 0 dac_mc_unit
Xu_43 na von vbn 0 dac_mc_unit
Xu_44 na von vbn 0 dac_mc_unit
Xu_45 na von vbn 0 dac_mc_unit
Xu_46 na von vbn 0 dac_mc_unit
Xu_47 na von vbn 0 dac_mc_unit
Xu_48 na von vbn 0 dac_mc_unit
Xu_49 na von vbn 0 dac_mc_unit
Xu_50 na von vbn 0 dac_mc_unit
Xu_51 na von vbn 0 dac_mc_unit
Xu_52 na von vbn 0 dac_mc_unit
Xu_53 na von vbn 0 dac_mc_unit
Xu_54 na von vbn 0 dac_mc_unit
Xu_55 na von vbn 0 dac_mc_unit
Xu_56 na von vbn 0 dac_mc_unit
Xu_57 na von vbn 0 dac_mc_unit
Xu_58 na von vbn 0 dac_mc_unit
Xu_59 na von vbn 0 dac_mc_unit
Xu_60 na von vbn 0 dac_mc_unit
Xu_61 na von vbn 0 dac_mc_unit
Xu_62 na von vbn 0 dac_mc_unit
Xu_63 na von vbn 0 dac_mc_unit
Xu_64 na von vbn 0 dac_mc_unit
Xu_65 na von vbn 0 dac_mc_unit
Xu_66 na von vbn 0 dac_mc_unit
Xu_67 na von vbn 0 dac_mc_unit
Xu_68 na von vbn 0 dac_mc_unit
Xu_69 na von vbn 0 dac_mc_unit
Xu_70 na von vbn 0 dac_mc_unit
Xu_71 na von vbn 0 dac_mc_unit
Xu_72 na von vbn 0 dac_mc_unit
Xu_73 na von vbn 0 dac_mc_unit
Xu_74 na von vbn 0 dac_mc_unit
Xu_75 na von vbn 0 dac_mc_unit
Xu_76 na von vbn 0 dac_mc_unit
Xu_77 na von vbn 0 dac_mc_unit
Xu_78 na von vbn 0 dac_mc_unit
Xu_79 na von vbn 0 dac_mc_unit
Xu_80 na von vbn 0 dac_mc_unit
Xu_81 na von vbn 0 dac_mc_unit
Xu_82 na von vbn 0 dac_mc_unit
Xu_83 na von vbn 0 dac_mc_unit
Xu_84 na von vbn 0 dac_mc_unit
Xu_85 na von vbn 0 dac_mc_unit
Xu_86 na von vbn 0 dac_mc_unit
Xu_87 na von vbn 0 dac_mc_unit
Xu_88 na von vbn 0 dac_mc_unit
Xu_89 na von vbn 0 dac_mc_unit
Xu_90 na von vbn 0 dac_mc_unit
Xu_91 na von vbn 0 dac_mc_unit
Xu_92 na von vbn 0 dac_mc_unit
Xu_93 na von vbn 0 dac_mc_unit
Xu_94 na von vbn 0 dac_mc_unit
Xu_95 na von vbn 0 dac_mc_unit
Xu_96 na von vbn 0 dac_mc_unit
Xu_97 na von vbn 0 dac_mc_unit
Xu_98 na von vbn 0 dac_mc_unit
Xu_99 na von vbn 0 dac_mc_unit
Xu_100 na von vbn 0 dac_mc_unit
Xu_101 na von vbn 0 dac_mc_unit
Xu_102 na von vbn 0 dac_mc_unit
Xu_103 na von vbn 0 dac_mc_unit
Xu_104 na von vbn 0 dac_mc_unit
Xu_105 na von vbn 0 dac_mc_unit
Xu_106 na von vbn 0 dac_mc_unit
Xu_107 na von vbn 0 dac_mc_unit
Xu_108 na von vbn 0 dac_mc_unit
Xu_109 na von vbn 0 dac_mc_unit
Xu_110 na von vbn 0 dac_mc_unit
Xu_111 na von vbn 0 dac_mc_unit
Xu_112 na von vbn 0 dac_mc_unit
Xu_113 na von vbn 0 dac_mc_unit
Xu_114 na von vbn 0 dac_mc_unit
Xu_115 na von vbn 0 dac_mc_unit
Xu_116 na von vbn 0 dac_mc_unit
Xu_117 na von vbn 0 dac_mc_unit
Xu_118 na von vbn 0 dac_mc_unit
Xu_119 na von vbn 0 dac_mc_unit
Xu_120 na von vbn 0 dac_mc_unit
Xu_121 na von vbn 0 dac_mc_unit
Xu_122 na von vbn 0 dac_mc_unit
Xu_123 na von vbn 0 dac_mc_unit
Xu_124 na von vbn 0 dac_mc_unit
Xu_125 na von vbn 0 dac_mc_unit
Xu_126 na von vbn 0 dac_mc_unit
Xu_127 na von vbn 0 dac_mc_unit
Xu_128 na von vbn 0 dac_mc_unit
Xu_129 na von vbn 0 dac_mc_unit
Xu_130 na von vbn 0 dac_mc_unit
Xu_131 na von vbn 0 dac_mc_unit
Xu_132 na von vbn 0 dac_mc_unit
Xu_133 na von vbn 0 dac_mc_unit
Xu_134 na von vbn 0 dac_mc_unit
Xu_135 na von vbn 0 dac_mc_unit
Xu_136 na von vbn 0 dac_mc_unit
Xu_137 na von vbn 0 dac_mc_unit
Xu_138 na von vbn 0 dac_mc_unit
Xu_139 na von vbn 0 dac_mc_unit
Xu_140 na von vbn 0 dac_mc_unit
Xu_141 na von vbn 0 dac_mc_unit
Xu_142 na von vbn 0 dac_mc_unit
Xu_143 na von vbn 0 dac_mc_unit
Xu_144 na von vbn 0 dac_mc_unit
Xu_145 na von vbn 0 dac_mc_unit
Xu_146 na von vbn 0 dac_mc_unit
Xu_147 na von vbn 0 dac_mc_unit
Xu_148 na von vbn 0 dac_mc_unit
Xu_149 na von vbn 0 dac_mc_unit
Xu_150 na von vbn 0 dac_mc_unit
Xu_151 na von vbn 0 dac_mc_unit
Xu_152 na von vbn 0 dac_mc_unit
Xu_153 na von vbn 0 dac_mc_unit
Xu_154 na von vbn 0 dac_mc_unit
Xu_155 na von vbn 0 dac_mc_unit
Xu_156 na von vbn 0 dac_mc_unit
Xu_157 na von vbn 0 dac_mc_unit
Xu_158 na von vbn 0 dac_mc_unit
Xu_159 na von vbn 0 dac_mc_unit
Xu_160 na von vbn 0 dac_mc_unit
Xu_161 na von vbn 0 dac_mc_unit
Xu_162 na von vbn 0 dac_mc_unit
Xu_163 na von vbn 0 dac_mc_unit
Xu_164 na von vbn 0 dac_mc_unit
Xu_165 na von vbn 0 dac_mc_unit
Xu_166 na von vbn 0 dac_mc_unit
Xu_167 na von vbn 0 dac_mc_unit
Xu_168 na von vbn 0 dac_mc_unit
Xu_169 na von vbn 0 dac_mc_unit
Xu_170 na von vbn 0 dac_mc_unit
Xu_171 na von vbn 0 dac_mc_unit
Xu_172 na von vbn 0 dac_mc_unit
Xu_173 na von vbn 0 dac_mc_unit
Xu_174 na von vbn 0 dac_mc_unit
Xu_175 na von vbn 0 dac_mc_unit
Xu_176 na von vbn 0 dac_mc_unit
Xu_177 na von vbn 0 dac_mc_unit
Xu_178 na von vbn 0 dac_mc_unit
Xu_179 na von vbn 0 dac_mc_unit
Xu_180 na von vbn 0 dac_mc_unit
Xu_181 na von vbn 0 dac_mc_unit
Xu_182 na von vbn 0 dac_mc_unit
Xu_183 na von vbn 0 dac_mc_unit
Xu_184 na von vbn 0 dac_mc_unit
Xu_185 na von vbn 0 dac_mc_unit
Xu_186 na von vbn 0 dac_mc_unit
Xu_187 na von vbn 0 dac_mc_unit
Xu_188 na von vbn 0 dac_mc_unit
Xu_189 na von vbn 0 dac_mc_unit
Xu_190 na von vbn 0 dac_mc_unit
Xu_191 na von vbn 0 dac_mc_unit
Xu_192 na von vbn 0 dac_mc_unit
Xu_193 na von vbn 0 dac_mc_unit
Xu_194 na von vbn 0 dac_mc_unit
Xu_195 na von vbn 0 dac_mc_unit
Xu_196 na von vbn 0 dac_mc_unit
Xu_197 na von vbn 0 dac_mc_unit
Xu_198 na von vbn 0 dac_mc_unit
Xu_199 na von vbn 0 dac_mc_unit
Xu_200 na von vbn 0 dac_mc_unit
Xu_201 na von vbn 0 dac_mc_unit
Xu_202 na von vbn 0 dac_mc_unit
Xu_203 na von vbn 0 dac_mc_unit
Xu_204 na von vbn 0 dac_mc_unit
Xu_205 na von vbn 0 dac_mc_unit
Xu_206 na von vbn 0 dac_mc_unit
Xu_207 na von vbn 0 dac_mc_unit
Xu_208 na von vbn 0 dac_mc_unit
Xu_209 na von vbn 0 dac_mc_unit
Xu_210 na von vbn 0 dac_mc_unit
Xu_211 na von vbn 0 dac_mc_unit
Xu_212 na von vbn 0 dac_mc_unit
Xu_213 na von vbn 0 dac_mc_unit
Xu_214 na von vbn 0 dac_mc_unit
Xu_215 na von vbn 0 dac_mc_unit
Xu_216 na von vbn 0 dac_mc_unit
Xu_217 na von vbn 0 dac_mc_unit
Xu_218 na von vbn 0 dac_mc_unit
Xu_219 na von vbn 0 dac_mc_unit
Xu_220 na von vbn 0 dac_mc_unit
Xu_221 na von vbn 0 dac_mc_unit
Xu_222 na von vbn 0 dac_mc_unit
Xu_223 na von vbn 0 dac_mc_unit
Xu_224 na von vbn 0 dac_mc_unit
Xu_225 na von vbn 0 dac_mc_unit
Xu_226 na von vbn 0 dac_mc_unit
Xu_227 na von vbn 0 dac_mc_unit
Xu_228 na von vbn 0 dac_mc_unit
Xu_229 na von vbn 0 dac_mc_unit
Xu_230 na von vbn 0 dac_mc_unit
Xu_231 na von vbn 0 dac_mc_unit
Xu_232 na von vbn 0 dac_mc_unit
Xu_233 na von vbn 0 dac_mc_unit
Xu_234 na von vbn 0 dac_mc_unit
Xu_235 na von vbn 0 dac_mc_unit
Xu_236 na von vbn 0 dac_mc_unit
Xu_237 na von vbn 0 dac_mc_unit
Xu_238 na von vbn 0 dac_mc_unit
Xu_239 na von vbn 0 dac_mc_unit
Xu_240 na von vbn 0 dac_mc_unit
Xu_241 na von vbn 0 dac_mc_unit
Xu_242 na von vbn 0 dac_mc_unit
Xu_243 na von vbn 0 dac_mc_unit
Xu_244 na von vbn 0 dac_mc_unit
Xu_245 na von vbn 0 dac_mc_unit
Xu_246 na von vbn 0 dac_mc_unit
Xu_247 na von vbn 0 dac_mc_unit
Xu_248 na von vbn 0 dac_mc_unit
Xu_249 na von vbn 0 dac_mc_unit
Xu_250 na von vbn 0 dac_mc_unit
Xu_251 na von vbn 0 dac_mc_unit
Xu_252 na von vbn 0 dac_mc_unit
Xu_253 na von vbn 0 dac_mc_unit
Xu_254 na von vbn 0 dac_mc_unit
Xu_255 na von vbn 0 dac_mc_unit
Xu_256 na von vbn 0 dac_mc_unit
Xu_257 na von vbn 0 dac_mc_unit
Xu_258 na von vbn 0 dac_mc_unit
Xu_259 na von vbn 0 dac_mc_unit
Xu_260 na von vbn 0 dac_mc_unit
Xu_261 na von vbn 0 dac_mc_unit
Xu_262 na von vbn 0 dac_mc_unit
Xu_263 na von vbn 0 dac_mc_unit
Xu_264 na von vbn 0 dac_mc_unit
Xu_265 na von vbn 0 dac_mc_unit
Xu_266 na von vbn 0 dac_mc_unit
Xu_267 na von vbn 0 dac_mc_unit
Xu_268 na von vbn 0 dac_mc_unit
Xu_269 na von vbn 0 dac_mc_unit
Xu_270 na von vbn 0 dac_mc_unit
Xu_271 na von vbn 0 dac_mc_unit
Xu_272 na von vbn 0 dac_mc_unit
Xu_273 na von vbn 0 dac_mc_unit
Xu_274 na von vbn 0 dac_mc_unit
Xu_275 na von vbn 0 dac_mc_unit
Xu_276 na von vbn 0 dac_mc_unit
Xu_277 na von vbn 0 dac_mc_unit
Xu_278 na von vbn 0 dac_mc_unit
Xu_279 na von vbn 0 dac_mc_unit
Xu_280 na von vbn 0 dac_mc_unit
Xu_281 na von vbn 0 dac_mc_unit
Xu_282 na von vbn 0 dac_mc_unit
Xu_283 na von vbn 0 dac_mc_unit
Xu_284 na von vbn 0 dac_mc_unit
Xu_285 na von vbn 0 dac_mc_unit
Xu_286 na von vbn 0 dac_mc_unit
Xu_287 na von vbn 0 dac_mc_unit
Xu_288 na von vbn 0 dac_mc_unit
Xu_289 na von vbn 0 dac_mc_unit
Xu_290 na von vbn 0 dac_mc_unit
Xu_291 na von vbn 0 dac_mc_unit
Xu_292 na von vbn 0 dac_mc_unit
Xu_293 na von vbn 0 dac_mc_unit
Xu_294 na von vbn 0 dac_mc_unit
Xu_295 na von vbn 0 dac_mc_unit
Xu_296 na von vbn 0 dac_mc_unit
Xu_297 na von vbn 0 dac_mc_unit
Xu_298 na von vbn 0 dac_mc_unit
Xu_299 na von vbn 0 dac_mc_unit
.save @n.xu_0.xmu.nsg13_lv_nmos[ids] @n.xu_1.xmu.nsg13_lv_nmos[ids] @n.xu_2.xmu.nsg13_lv_nmos[ids] @n.xu_3.xmu.nsg13_lv_nmos[ids] @n.xu_4.xmu.nsg13_lv_nmos[ids] @n.xu_5.xmu.nsg13_lv_nmos[ids] @n.xu_6.xmu.nsg13_lv_nmos[ids] @n.xu_7.xmu.nsg13_lv_nmos[ids] @n.xu_8.xmu.nsg13_lv_nmos[ids] @n.xu_9.xmu.nsg13_lv_nmos[ids] @n.xu_10.xmu.nsg13_lv_nmos[ids] @n.xu_11.xmu.nsg13_lv_nmos[ids] @n.xu_12.xmu.nsg13_lv_nmos[ids] @n.xu_13.xmu.nsg13_lv_nmos[ids] @n.xu_14.xmu.nsg13_lv_nmos[ids] @n.xu_15.xmu.nsg13_lv_nmos[ids] @n.xu_16.xmu.nsg13_lv_nmos[ids] @n.xu_17.xmu.nsg13_lv_nmos[ids] @n.xu_18.xmu.nsg13_lv_nmos[ids] @n.xu_19.xmu.nsg13_lv_nmos[ids] @n.xu_20.xmu.nsg13_lv_nmos[ids] @n.xu_21.xmu.nsg13_lv_nmos[ids] @n.xu_22.xmu.nsg13_lv_nmos[ids] @n.xu_23.xmu.nsg13_lv_nmos[ids] @n.xu_24.xmu.nsg13_lv_nmos[ids] @n.xu_25.xmu.nsg13_lv_nmos[ids] @n.xu_26.xmu.nsg13_lv_nmos[ids] @n.xu_27.xmu.nsg13_lv_nmos[ids] @n.xu_28.xmu.nsg13_lv_nmos[ids] @n.xu_29.xmu.nsg13_lv_nmos[ids] @n.xu_30.xmu.nsg13_lv_nmos[ids] @n.xu_31.xmu.nsg13_lv_nmos[ids] @n.xu_32.xmu.nsg13_lv_nmos[ids] @n.xu_33.xmu.nsg13_lv_nmos[ids] @n.xu_34.xmu.nsg13_lv_nmos[ids] @n.xu_35.xmu.nsg13_lv_nmos[ids] @n.xu_36.xmu.nsg13_lv_nmos[ids] @n.xu_37.xmu.nsg13_lv_nmos[ids] @n.xu_38.xmu.nsg13_lv_nmos[ids] @n.xu_39.xmu.nsg13_lv_nmos[ids] @n.xu_40.xmu.nsg13_lv_nmos[ids] @n.xu_41.xmu.nsg13_lv_nmos[ids] @n.xu_42.xmu.nsg13_lv_nmos[ids] @n.xu_43.xmu.nsg13_lv_nmos[ids] @n.xu_44.xmu.nsg13_lv_nmos[ids] @n.xu_45.xmu.nsg13_lv_nmos[ids] @n.xu_46.xmu.nsg13_lv_nmos[ids] @n.xu_47.xmu.nsg13_lv_nmos[ids] @n.xu_48.xmu.nsg13_lv_nmos[ids] @n.xu_49.xmu.nsg13_lv_nmos[ids] @n.xu_50.xmu.nsg13_lv_nmos[ids] @n.xu_51.xmu.nsg13_lv_nmos[ids] @n.xu_52.xmu.nsg13_lv_nmos[ids] @n.xu_53.xmu.nsg13_lv_nmos[ids] @n.xu_54.xmu.nsg13_lv_nmos[ids] @n.xu_55.xmu.nsg13_lv_nmos[ids] @n.xu_56.xmu.nsg13_lv_nmos[ids] @n.xu_57.xmu.nsg13_lv_nmos[ids] @n.xu_58.xmu.nsg13_lv_nmos[ids] @n.xu_59.xmu.nsg13_lv_nmos[ids] @n.xu_60.xmu.nsg13_lv_nmos[ids] @n.xu_61.xmu.nsg13_lv_nmos[ids] @n.xu_62.xmu.nsg13_lv_nmos[ids] @n.xu_63.xmu.nsg13_lv_nmos[ids] @n.xu_64.xmu.nsg13_lv_nmos[ids] @n.xu_65.xmu.nsg13_lv_nmos[ids] @n.xu_66.xmu.nsg13_lv_nmos[ids] @n.xu_67.xmu.nsg13_lv_nmos[ids] @n.xu_68.xmu.nsg13_lv_nmos[ids] @n.xu_69.xmu.nsg13_lv_nmos[ids] @n.xu_70.xmu.nsg13_lv_nmos[ids] @n.xu_71.xmu.nsg13_lv_nmos[ids] @n.xu_72.xmu.nsg13_lv_nmos[ids] @n.xu_73.xmu.nsg13_lv_nmos[ids] @n.xu_74.xmu.nsg13_lv_nmos[ids] @n.xu_75.xmu.nsg13_lv_nmos[ids] @n.xu_76.xmu.nsg13_lv_nmos[ids] @n.xu_77.xmu.nsg13_lv_nmos[ids] @n.xu_78.xmu.nsg13_lv_nmos[ids] @n.xu_79.xmu.nsg13_lv_nmos[ids] @n.xu_80.xmu.nsg13_lv_nmos[ids] @n.xu_81.xmu.nsg13_lv_nmos[ids] @n.xu_82.xmu.nsg13_lv_nmos[ids] @n.xu_83.xmu.nsg13_lv_nmos[ids] @n.xu_84.xmu.nsg13_lv_nmos[ids] @n.xu_85.xmu.nsg13_lv_nmos[ids] @n.xu_86.xmu.nsg13_lv_nmos[ids] @n.xu_87.xmu.nsg13_lv_nmos[ids] @n.xu_88.xmu.nsg13_lv_nmos[ids] @n.xu_89.xmu.nsg13_lv_nmos[ids] @n.xu_90.xmu.nsg13_lv_nmos[ids] @n.xu_91.xmu.nsg13_lv_nmos[ids] @n.xu_92.xmu.nsg13_lv_nmos[ids] @n.xu_93.xmu.nsg13_lv_nmos[ids] @n.xu_94.xmu.nsg13_lv_nmos[ids] @n.xu_95.xmu.nsg13_lv_nmos[ids] @n.xu_96.xmu.nsg13_lv_nmos[ids] @n.xu_97.xmu.nsg13_lv_nmos[ids] @n.xu_98.xmu.nsg13_lv_nmos[ids] @n.xu_99.xmu.nsg13_lv_nmos[ids] @n.xu_100.xmu.nsg13_lv_nmos[ids] @n.xu_101.xmu.nsg13_lv_nmos[ids] @n.xu_102.xmu.nsg13_lv_nmos[ids] @n.xu_103.xmu.nsg13_lv_nmos[ids] @n.xu_104.xmu.nsg13_lv_nmos[ids] @n.xu_105.xmu.nsg13_lv_nmos[ids] @n.xu_106.xmu.nsg13_lv_nmos[ids] @n.xu_107.xmu.nsg13_lv_nmos[ids] @n.xu_108.xmu.nsg13_lv_nmos[ids] @n.xu_109.xmu.nsg13_lv_nmos[ids] @n.xu_110.xmu.nsg13_lv_nmos[ids] @n.xu_111.xmu.nsg13_lv_nmos[ids] @n.xu_112.xmu.nsg13_lv_nmos[ids] @n.xu_113.xmu.nsg13_lv_nmos[ids] @n.xu_114.xmu.nsg13_lv_nmos[ids] @n.xu_115.xmu.nsg13_lv_nmos[ids] @n.xu_116.xmu.nsg13_lv_nmos[ids] @n.xu_117.xmu.nsg13_lv_nmos[ids] @n.xu_118.xmu.nsg13_lv_nmos[ids] @n.xu_119.xmu.nsg13_lv_nmos[ids] @n.xu_120.xmu.nsg13_lv_nmos[ids] @n.xu_121.xmu.nsg13_lv_nmos[ids] @n.xu_122.xmu.nsg13_lv_nmos[ids] @n.xu_123.xmu.nsg13_lv_nmos[ids] @n.xu_124.xmu.nsg13_lv_nmos[ids] @n.xu_125.xmu.nsg13_lv_nmos[ids] @n.xu_126.xmu.nsg13_lv_nmos[ids] @n.xu_127.xmu.nsg13_lv_nmos[ids] @n.xu_128.xmu.nsg13_lv_nmos[ids] @n.xu_129.xmu.nsg13_lv_nmos[ids] @n.xu_130.xmu.nsg13_lv_nmos[ids] @n.xu_131.xmu.nsg13_lv_nmos[ids] @n.xu_132.xmu.nsg13_lv_nmos[ids] @n.xu_133.xmu.nsg13_lv_nmos[ids] @n.xu_134.xmu.nsg13_lv_nmos[ids] @n.xu_135.xmu.nsg13_lv_nmos[ids] @n.xu_136.xmu.nsg13_lv_nmos[ids] @n.xu_137.xmu.nsg13_lv_nmos[ids] @n.xu_138.xmu.nsg13_lv_nmos[ids] @n.xu_139.xmu.nsg13_lv_nmos[ids] @n.xu_140.xmu.nsg13_lv_nmos[ids] @n.xu_141.xmu.nsg13_lv_nmos[ids] @n.xu_142.xmu.nsg13_lv_nmos[ids] @n.xu_143.xmu.nsg13_lv_nmos[ids] @n.xu_144.xmu.nsg13_lv_nmos[ids] @n.xu_145.xmu.nsg13_lv_nmos[ids] @n.xu_146.xmu.nsg13_lv_nmos[ids] @n.xu_147.xmu.nsg13_lv_nmos[ids] @n.xu_148.xmu.nsg13_lv_nmos[ids] @n.xu_149.xmu.nsg13_lv_nmos[ids] @n.xu_150.xmu.nsg13_lv_nmos[ids] @n.xu_151.xmu.nsg13_lv_nmos[ids] @n.xu_152.xmu.nsg13_lv_nmos[ids] @n.xu_153.xmu.nsg13_lv_nmos[ids] @n.xu_154.xmu.nsg13_lv_nmos[ids] @n.xu_155.xmu.nsg13_lv_nmos[ids] @n.xu_156.xmu.nsg13_lv_nmos[ids] @n.xu_157.xmu.nsg13_lv_nmos[ids] @n.xu_158.xmu.nsg13_lv_nmos[ids] @n.xu_159.xmu.nsg13_lv_nmos[ids] @n.xu_160.xmu.nsg13_lv_nmos[ids] @n.xu_161.xmu.nsg13_lv_nmos[ids] @n.xu_162.xmu.nsg13_lv_nmos[ids] @n.xu_163.xmu.nsg13_lv_nmos[ids] @n.xu_164.xmu.nsg13_lv_nmos[ids] @n.xu_165.xmu.nsg13_lv_nmos[ids] @n.xu_166.xmu.nsg13_lv_nmos[ids] @n.xu_167.xmu.nsg13_lv_nmos[ids] @n.xu_168.xmu.nsg13_lv_nmos[ids] @n.xu_169.xmu.nsg13_lv_nmos[ids] @n.xu_170.xmu.nsg13_lv_nmos[ids] @n.xu_171.xmu.nsg13_lv_nmos[ids] @n.xu_172.xmu.nsg13_lv_nmos[ids] @n.xu_173.xmu.nsg13_lv_nmos[ids] @n.xu_174.xmu.nsg13_lv_nmos[ids] @n.xu_175.xmu.nsg13_lv_nmos[ids] @n.xu_176.xmu.nsg13_lv_nmos[ids] @n.xu_177.xmu.nsg13_lv_nmos[ids] @n.xu_178.xmu.nsg13_lv_nmos[ids] @n.xu_179.xmu.nsg13_lv_nmos[ids] @n.xu_180.xmu.nsg13_lv_nmos[ids] @n.xu_181.xmu.nsg13_lv_nmos[ids] @n.xu_182.xmu.nsg13_lv_nmos[ids] @n.xu_183.xmu.nsg13_lv_nmos[ids] @n.xu_184.xmu.nsg13_lv_nmos[ids] @n.xu_185.xmu.nsg13_lv_nmos[ids] @n.xu_186.xmu.nsg13_lv_nmos[ids] @n.xu_187.xmu.nsg13_lv_nmos[ids] @n.xu_188.xmu.nsg13_lv_nmos[ids] @n.xu_189.xmu.nsg13_lv_nmos[ids] @n.xu_190.xmu.nsg13_lv_nmos[ids] @n.xu_191.xmu.nsg13_lv_nmos[ids] @n.xu_192.xmu.nsg13_lv_nmos[ids] @n.xu_193.xmu.nsg13_lv_nmos[ids] @n.xu_194.xmu.nsg13_lv_nmos[ids] @n.xu_195.xmu.nsg13_lv_nmos[ids] @n.xu_196.xmu.nsg13_lv_nmos[ids] @n.xu_197.xmu.nsg13_lv_nmos[ids] @n.xu_198.xmu.nsg13_lv_nmos[ids] @n.xu_199.xmu.nsg13_lv_nmos[ids] @n.xu_200.xmu.nsg13_lv_nmos[ids] @n.xu_201.xmu.nsg13_lv_nmos[ids] @n.xu_202.xmu.nsg13_lv_nmos[ids] @n.xu_203.xmu.nsg13_lv_nmos[ids] @n.xu_204.xmu.nsg13_lv_nmos[ids] @n.xu_205.xmu.nsg13_lv_nmos[ids] @n.xu_206.xmu.nsg13_lv_nmos[ids] @n.xu_207.xmu.nsg13_lv_nmos[ids] @n.xu_208.xmu.nsg13_lv_nmos[ids] @n.xu_209.xmu.nsg13_lv_nmos[ids] @n.xu_210.xmu.nsg13_lv_nmos[ids] @n.xu_211.xmu.nsg13_lv_nmos[ids] @n.xu_212.xmu.nsg13_lv_nmos[ids] @n.xu_213.xmu.nsg13_lv_nmos[ids] @n.xu_214.xmu.nsg13_lv_nmos[ids] @n.xu_215.xmu.nsg13_lv_nmos[ids] @n.xu_216.xmu.nsg13_lv_nmos[ids] @n.xu_217.xmu.nsg13_lv_nmos[ids] @n.xu_218.xmu.nsg13_lv_nmos[ids] @n.xu_219.xmu.nsg13_lv_nmos[ids] @n.xu_220.xmu.nsg13_lv_nmos[ids] @n.xu_221.xmu.nsg13_lv_nmos[ids] @n.xu_222.xmu.nsg13_lv_nmos[ids] @n.xu_223.xmu.nsg13_lv_nmos[ids] @n.xu_224.xmu.nsg13_lv_nmos[ids] @n.xu_225.xmu.nsg13_lv_nmos[ids] @n.xu_226.xmu.nsg13_lv_nmos[ids] @n.xu_227.xmu.nsg13_lv_nmos[ids] @n.xu_228.xmu.nsg13_lv_nmos[ids] @n.xu_229.xmu.nsg13_lv_nmos[ids] @n.xu_230.xmu.nsg13_lv_nmos[ids] @n.xu_231.xmu.nsg13_lv_nmos[ids] @n.xu_232.xmu.nsg13_lv_nmos[ids] @n.xu_233.xmu.nsg13_lv_nmos[ids] @n.xu_234.xmu.nsg13_lv_nmos[ids] @n.xu_235.xmu.nsg13_lv_nmos[ids] @n.xu_236.xmu.nsg13_lv_nmos[ids] @n.xu_237.xmu.nsg13_lv_nmos[ids] @n.xu_238.xmu.nsg13_lv_nmos[ids] @n.xu_239.xmu.nsg13_lv_nmos[ids] @n.xu_240.xmu.nsg13_lv_nmos[ids] @n.xu_241.xmu.nsg13_lv_nmos[ids] @n.xu_242.xmu.nsg13_lv_nmos[ids] @n.xu_243.xmu.nsg13_lv_nmos[ids] @n.xu_244.xmu.nsg13_lv_nmos[ids] @n.xu_245.xmu.nsg13_lv_nmos[ids] @n.xu_246.xmu.nsg13_lv_nmos[ids] @n.xu_247.xmu.nsg13_lv_nmos[ids] @n.xu_248.xmu.nsg13_lv_nmos[ids] @n.xu_249.xmu.nsg13_lv_nmos[ids] @n.xu_250.xmu.nsg13_lv_nmos[ids] @n.xu_251.xmu.nsg13_lv_nmos[ids] @n.xu_252.xmu.nsg13_lv_nmos[ids] @n.xu_253.xmu.nsg13_lv_nmos[ids] @n.xu_254.xmu.nsg13_lv_nmos[ids] @n.xu_255.xmu.nsg13_lv_nmos[ids] @n.xu_256.xmu.nsg13_lv_nmos[ids] @n.xu_257.xmu.nsg13_lv_nmos[ids] @n.xu_258.xmu.nsg13_lv_nmos[ids] @n.xu_259.xmu.nsg13_lv_nmos[ids] @n.xu_260.xmu.nsg13_lv_nmos[ids] @n.xu_261.xmu.nsg13_lv_nmos[ids] @n.xu_262.xmu.nsg13_lv_nmos[ids] @n.xu_263.xmu.nsg13_lv_nmos[ids] @n.xu_264.xmu.nsg13_lv_nmos[ids] @n.xu_265.xmu.nsg13_lv_nmos[ids] @n.xu_266.xmu.nsg13_lv_nmos[ids] @n.xu_267.xmu.nsg13_lv_nmos[ids] @n.xu_268.xmu.nsg13_lv_nmos[ids] @n.xu_269.xmu.nsg13_lv_nmos[ids] @n.xu_270.xmu.nsg13_lv_nmos[ids] @n.xu_271.xmu.nsg13_lv_nmos[ids] @n.xu_272.xmu.nsg13_lv_nmos[ids] @n.xu_273.xmu.nsg13_lv_nmos[ids] @n.xu_274.xmu.nsg13_lv_nmos[ids] @n.xu_275.xmu.nsg13_lv_nmos[ids] @n.xu_276.xmu.nsg13_lv_nmos[ids] @n.xu_277.xmu.nsg13_lv_nmos[ids] @n.xu_278.xmu.nsg13_lv_nmos[ids] @n.xu_279.xmu.nsg13_lv_nmos[ids] @n.xu_280.xmu.nsg13_lv_nmos[ids] @n.xu_281.xmu.nsg13_lv_nmos[ids] @n.xu_282.xmu.nsg13_lv_nmos[ids] @n.xu_283.xmu.nsg13_lv_nmos[ids] @n.xu_284.xmu.nsg13_lv_nmos[ids] @n.xu_285.xmu.nsg13_lv_nmos[ids] @n.xu_286.xmu.nsg13_lv_nmos[ids] @n.xu_287.xmu.nsg13_lv_nmos[ids] @n.xu_288.xmu.nsg13_lv_nmos[ids] @n.xu_289.xmu.nsg13_lv_nmos[ids] @n.xu_290.xmu.nsg13_lv_nmos[ids] @n.xu_291.xmu.nsg13_lv_nmos[ids] @n.xu_292.xmu.nsg13_lv_nmos[ids] @n.xu_293.xmu.nsg13_lv_nmos[ids] @n.xu_294.xmu.nsg13_lv_nmos[ids] @n.xu_295.xmu.nsg13_lv_nmos[ids] @n.xu_296.xmu.nsg13_lv_nmos[ids] @n.xu_297.xmu.nsg13_lv_nmos[ids] @n.xu_298.xmu.nsg13_lv_nmos[ids] @n.xu_299.xmu.nsg13_lv_nmos[ids]
.control
set num_threads=1
setseed 17
reset
set wr_singlescale
set wr_vecnames
op
wrdata mc0.dat @n.xu_0.xmu.nsg13_lv_nmos[ids] @n.xu_1.xmu.nsg13_lv_nmos[ids] @n.xu_2.xmu.nsg13_lv_nmos[ids] @n.xu_3.xmu.nsg13_lv_nmos[ids] @n.xu_4.xmu.nsg13_lv_nmos[ids] @n.xu_5.xmu.nsg13_lv_nmos[ids] @n.xu_6.xmu.nsg13_lv_nmos[ids] @n.xu_7.xmu.nsg13_lv_nmos[ids] @n.xu_8.xmu.nsg13_lv_nmos[ids] @n.xu_9.xmu.nsg13_lv_nmos[ids] @n.xu_10.xmu.nsg13_lv_nmos[ids] @n.xu_11.xmu.nsg13_lv_nmos[ids] @n.xu_12.xmu.nsg13_lv_nmos[ids] @n.xu_13.xmu.nsg13_lv_nmos[ids] @n.xu_14.xmu.nsg13_lv_nmos[ids] @n.xu_15.xmu.nsg13_lv_nmos[ids] @n.xu_16.xmu.nsg13_lv_nmos[ids] @n.xu_17.xmu.nsg13_lv_nmos[ids] @n.xu_18.xmu.nsg13_lv_nmos[ids] @n.xu_19.xmu.nsg13_lv_nmos[ids] @n.xu_20.xmu.nsg13_lv_nmos[ids] @n.xu_21.xmu.nsg13_lv_nmos[ids] @n.xu_22.xmu.nsg13_lv_nmos[ids] @n.xu_23.xmu.nsg13_lv_nmos[ids] @n.xu_24.xmu.nsg13_lv_nmos[ids] @n.xu_25.xmu.nsg13_lv_nmos[ids] @n.xu_26.xmu.nsg13_lv_nmos[ids] @n.xu_27.xmu.nsg13_lv_nmos[ids] @n.xu_28.xmu.nsg13_lv_nmos[ids] @n.xu_29.xmu.nsg13_lv_nmos[ids] @n.xu_30.xmu.nsg13_lv_nmos[ids] @n.xu_31.xmu.nsg13_lv_nmos[ids] @n.xu_32.xmu.nsg13_lv_nmos[ids] @n.xu_33.xmu.nsg13_lv_nmos[ids] @n.xu_34.xmu.nsg13_lv_nmos[ids] @n.xu_35.xmu.nsg13_lv_nmos[ids] @n.xu_36.xmu.nsg13_lv_nmos[ids] @n.xu_37.xmu.nsg13_lv_nmos[ids] @n.xu_38.xmu.nsg13_lv_nmos[ids] @n.xu_39.xmu.nsg13_lv_nmos[ids] @n.xu_40.xmu.nsg13_lv_nmos[ids] @n.xu_41.xmu.nsg13_lv_nmos[ids] @n.xu_42.xmu.nsg13_lv_nmos[ids] @n.xu_43.xmu.nsg13_lv_nmos[ids] @n.xu_44.xmu.nsg13_lv_nmos[ids] @n.xu_45.xmu.nsg13_lv_nmos[ids] @n.xu_46.xmu.nsg13_lv_nmos[ids] @n.xu_47.xmu.nsg13_lv_nmos[ids] @n.xu_48.xmu.nsg13_lv_nmos[ids] @n.xu_49.xmu.nsg13_lv_nmos[ids]
wrdata mc50.dat @n.xu_50.xmu.nsg13_lv_nmos[ids] @n.xu_51.xmu.nsg13_lv_nmos[ids] @n.xu_52.xmu.nsg13_lv_nmos[ids] @n.xu_53.xmu.nsg13_lv_nmos[ids] @n.xu_54.xmu.nsg13_lv_nmos[ids] @n.xu_55.xmu.nsg13_lv_nmos[ids] @n.xu_56.xmu.nsg13_lv_nmos[ids] @n.xu_57.xmu.nsg13_lv_nmos[ids] @n.xu_58.xmu.nsg13_lv_nmos[ids] @n.xu_59.xmu.nsg13_lv_nmos[ids] @n.xu_60.xmu.nsg13_lv_nmos[ids] @n.xu_61.xmu.nsg13_lv_nmos[ids] @n.xu_62.xmu.nsg13_lv_nmos[ids] @n.xu_63.xmu.nsg13_lv_nmos[ids] @n.xu_64.xmu.nsg13_lv_nmos[ids] @n.xu_65.xmu.nsg13_lv_nmos[ids] @n.xu_66.xmu.nsg13_lv_nmos[ids] @n.xu_67.xmu.nsg13_lv_nmos[ids] @n.xu_68.xmu.nsg13_lv_nmos[ids] @n.xu_69.xmu.nsg13_lv_nmos[ids] @n.xu_70.xmu.nsg13_lv_nmos[ids] @n.xu_71.xmu.nsg13_lv_nmos[ids] @n.xu_72.xmu.nsg13_lv_nmos[ids] @n.xu_73.xmu.nsg13_lv_nmos[ids] @n.xu_74.xmu.nsg13_lv_nmos[ids] @n.xu_75.xmu.nsg13_lv_nmos[ids] @n.xu_76.xmu.nsg13_lv_nmos[ids] @n.xu_77.xmu.nsg13_lv_nmos[ids] @n.xu_78.xmu.nsg13_lv_nmos[ids] @n.xu_79.xmu.nsg13_lv_nmos[ids] @n.xu_80.xmu.nsg13_lv_nmos[ids] @n.xu_81.xmu.nsg13_lv_nmos[ids] @n.xu_82.xmu.nsg13_lv_nmos[ids] @n.xu_83.xmu.nsg13_lv_nmos[ids] @n.xu_84.xmu.nsg13_lv_nmos[ids] @n.xu_85.xmu.nsg13_lv_nmos[ids] @n.xu_86.xmu.nsg13_lv_nmos[ids] @n.xu_87.xmu.nsg13_lv_nmos[ids] @n.xu_88.xmu.nsg13_lv_nmos[ids] @n.xu_89.xmu.nsg13_lv_nmos[ids] @n.xu_90.xmu.nsg13_lv_nmos[ids] @n.xu_91.xmu.nsg13_lv_nmos[ids] @n.xu_92.xmu.nsg13_lv_nmos[ids] @n.xu_93.xmu.nsg13_lv_nmos[ids] @n.xu_94.xmu.nsg13_lv_nmos[ids] @n.xu_95.xmu.nsg13_lv_nmos[ids] @n.xu_96.xmu.nsg13_lv_nmos[ids] @n.xu_97.xmu.nsg13_lv_nmos[ids] @n.xu_98.xmu.nsg13_lv_nmos[ids] @n.xu_99.xmu.nsg13_lv_nmos[ids]
wrdata mc100.dat @n.xu_100.xmu.nsg13_lv_nmos[ids] @n.xu_101.xmu.nsg13_lv_nmos[ids] @n.xu_102.xmu.nsg13_lv_nmos[ids] @n.xu_103.xmu.nsg13_lv_nmos[ids] @n.xu_104.xmu.nsg13_lv_nmos[ids] @n.xu_105.xmu.nsg13_lv_nmos[ids] @n.xu_106.xmu.nsg13_lv_nmos[ids] @n.xu_107.xmu.nsg13_lv_nmos[ids] @n.xu_108.xmu.nsg13_lv_nmos[ids] @n.xu_109.xmu.nsg13_lv_nmos[ids] @n.xu_110.xmu.nsg13_lv_nmos[ids] @n.xu_111.xmu.nsg13_lv_nmos[ids] @n.xu_112.xmu.nsg13_lv_nmos[ids] @n.xu_113.xmu.nsg13_lv_nmos[ids] @n.xu_114.xmu.nsg13_lv_nmos[ids] @n.xu_115.xmu.nsg13_lv_nmos[ids] @n.xu_116.xmu.nsg13_lv_nmos[ids] @n.xu_117.xmu.nsg13_lv_nmos[ids] @n.xu_118.xmu.nsg13_lv_nmos[ids] @n.xu_119.xmu.nsg13_lv_nmos[ids] @n.xu_120.xmu.nsg13_lv_nmos[ids] @n.xu_121.xmu.nsg13_lv_nmos[ids] @n.xu_122.xmu.nsg13_lv_nmos[ids] @n.xu_123.xmu.nsg13_lv_nmos[ids] @n.xu_124.xmu.nsg13_lv_nmos[ids] @n.xu_125.xmu.nsg13_lv_nmos[ids] @n.xu_126.xmu.nsg13_lv_nmos[ids] @n.xu_127.xmu.nsg13_lv_nmos[ids] @n.xu_128.xmu.nsg13_lv_nmos[ids] @n.xu_129.xmu.nsg13_lv_nmos[ids] @n.xu_130.xmu.nsg13_lv_nmos[ids] @n.xu_131.xmu.nsg13_lv_nmos[ids] @n.xu_132.xmu.nsg13_lv_nmos[ids] @n.xu_133.xmu.nsg13_lv_nmos[ids] @n.xu_134.xmu.nsg13_lv_nmos[ids] @n.xu_135.xmu.nsg13_lv_nmos[ids] @n.xu_136.xmu.nsg13_lv_nmos[ids] @n.xu_137.xmu.nsg13_lv_nmos[ids] @n.xu_138.xmu.nsg13_lv_nmos[ids] @n.xu_139.xmu.nsg13_lv_nmos[ids] @n.xu_140.xmu.nsg13_lv_nmos[ids] @n.xu_141.xmu.nsg13_lv_nmos[ids] @n.xu_142.xmu.nsg13_lv_nmos[ids] @n.xu_143.xmu.nsg13_lv_nmos[ids] @n.xu_144.xmu.nsg13_lv_nmos[ids] @n.xu_145.xmu.nsg13_lv_nmos[ids] @n.xu_146.xmu.nsg13_lv_nmos[ids] @n.xu_147.xmu.nsg13_lv_nmos[ids] @n.xu_148.xmu.nsg13_lv_nmos[ids] @n.xu_149.xmu.nsg13_lv_nmos[ids]
wrdata mc150.dat @n.xu_150.xmu.nsg13_lv_nmos[ids] @n.xu_151.xmu.nsg13_lv_nmos[ids] @n.xu_152.xmu.nsg13_lv_nmos[ids] @n.xu_153.xmu.nsg13_lv_nmos[ids] @n.xu_154.xmu.nsg13_lv_nmos[ids] @n.xu_155.xmu.nsg13_lv_nmos[ids] @n.xu_156.xmu.nsg13_lv_nmos[ids] @n.xu_157.xmu.nsg13_lv_nmos[ids] @n.xu_158.xmu.nsg13_lv_nmos[ids] @n.xu_159.xmu.nsg13_lv_nmos[ids] @n.xu_160.xmu.nsg13_lv_nmos[ids] @n.xu_161.xmu.nsg13_lv_nmos[ids] @n.xu_162.xmu.nsg13_lv_nmos[ids] @n.xu_163.xmu.nsg13_lv_nmos[ids] @n.xu_164.xmu.nsg13_lv_nmos[ids] @n.xu_165.xmu.nsg13_lv_nmos[ids] @n.xu_166.xmu.nsg13_lv_nmos[ids] @n.xu_167.xmu.nsg13_lv_nmos[ids] @n.xu_168.xmu.nsg13_lv_nmos[ids] @n.xu_169.xmu.nsg13_lv_nmos[ids] @n.xu_170.xmu.nsg13_lv_nmos[ids] @n.xu_171.xmu.nsg13_lv_nmos[ids] @n.xu_172.xmu.nsg13_lv_nmos[ids] @n.xu_173.xmu.nsg13_lv_nmos[ids] @n.xu_174.xmu.nsg13_lv_nmos[ids] @n.xu_175.xmu.nsg13_lv_nmos[ids] @n.xu_176.xmu.nsg13_lv_nmos[ids] @n.xu_177.xmu.nsg13_lv_nmos[ids] @n.xu_178.xmu.nsg13_lv_nmos[ids] @n.xu_179.xmu.nsg13_lv_nmos[ids] @n.xu_180.xmu.nsg13_lv_nmos[ids] @n.xu_181.xmu.nsg13_lv_nmos[ids] @n.xu_182.xmu.nsg13_lv_nmos[ids] @n.xu_183.xmu.nsg13_lv_nmos[ids] @n.xu_184.xmu.nsg13_lv_nmos[ids] @n.xu_185.xmu.nsg13_lv_nmos[ids] @n.xu_186.xmu.nsg13_lv_nmos[ids] @n.xu_187.xmu.nsg13_lv_nmos[ids] @n.xu_188.xmu.nsg13_lv_nmos[ids] @n.xu_189.xmu.nsg13_lv_nmos[ids] @n.xu_190.xmu.nsg13_lv_nmos[ids] @n.xu_191.xmu.nsg13_lv_nmos[ids] @n.xu_192.xmu.nsg13_lv_nmos[ids] @n.xu_193.xmu.nsg13_lv_nmos[ids] @n.xu_194.xmu.nsg13_lv_nmos[ids] @n.xu_195.xmu.nsg13_lv_nmos[ids] @n.xu_196.xmu.nsg13_lv_nmos[ids] @n.xu_197.xmu.nsg13_lv_nmos[ids] @n.xu_198.xmu.nsg13_lv_nmos[ids] @n.xu_199.xmu.nsg13_lv_nmos[ids]
wrdata mc200.dat @n.xu_200.xmu.nsg13_lv_nmos[ids] @n.xu_201.xmu.nsg13_lv_nmos[ids] @n.xu_202.xmu.nsg13_lv_nmos[ids] @n.xu_203.xmu.nsg13_lv_nmos[ids] @n.xu_204.xmu.nsg13_lv_nmos[ids] @n.xu_205.xmu.nsg13_lv_nmos[ids] @n.xu_206.xmu.nsg13_lv_nmos[ids] @n.xu_207.xmu.nsg13_lv_nmos[ids] @n.xu_208.xmu.nsg13_lv_nmos[ids] @n.xu_209.xmu.nsg13_lv_nmos[ids] @n.xu_210.xmu.nsg13_lv_nmos[ids] @n.xu_211.xmu.nsg13_lv_nmos[ids] @n.xu_212.xmu.nsg13_lv_nmos[ids] @n.xu_213.xmu.nsg13_lv_nmos[ids] @n.xu_214.xmu.nsg13_lv_nmos[ids] @n.xu_215.xmu.nsg13_lv_nmos[ids] @n.xu_216.xmu.nsg13_lv_nmos[ids] @n.xu_217.xmu.nsg13_lv_nmos[ids] @n.xu_218.xmu.nsg13_lv_nmos[ids] @n.xu_219.xmu.nsg13_lv_nmos[ids] @n.xu_220.xmu.nsg13_lv_nmos[ids] @n.xu_221.xmu.nsg13_lv_nmos[ids] @n.xu_222.xmu.nsg13_lv_nmos[ids] @n.xu_223.xmu.nsg13_lv_nmos[ids] @n.xu_224.xmu.nsg13_lv_nmos[ids] @n.xu_225.xmu.nsg13_lv_nmos[ids] @n.xu_226.xmu.nsg13_lv_nmos[ids] @n.xu_227.xmu.nsg13_lv_nmos[ids] @n.xu_228.xmu.nsg13_lv_nmos[ids] @n.xu_229.xmu.nsg13_lv_nmos[ids] @n.xu_230.xmu.nsg13_lv_nmos[ids] @n.xu_231.xmu.nsg13_lv_nmos[ids] @n.xu_232.xmu.nsg13_lv_nmos[ids] @n.xu_233.xmu.nsg13_lv_nmos[ids] @n.xu_234.xmu.nsg13_lv_nmos[ids] @n.xu_235.xmu.nsg13_lv_nmos[ids] @n.xu_236.xmu.nsg13_lv_nmos[ids] @n.xu_237.xmu.nsg13_lv_nmos[ids] @n.xu_238.xmu.nsg13_lv_nmos[ids] @n.xu_239.xmu.nsg13_lv_nmos[ids] @n.xu_240.xmu.nsg13_lv_nmos[ids] @n.xu_241.xmu.nsg13_lv_nmos[ids] @n.xu_242.xmu.nsg13_lv_nmos[ids] @n.xu_243.xmu.nsg13_lv_nmos[ids] @n.xu_244.xmu.nsg13_lv_nmos[ids] @n.xu_245.xmu.nsg13_lv_nmos[ids] @n.xu_246.xmu.nsg13_lv_nmos[ids] @n.xu_247.xmu.nsg13_lv_nmos[ids] @n.xu_248.xmu.nsg13_lv_nmos[ids] @n.xu_249.xmu.nsg13_lv_nmos[ids]
wrdata mc250.dat @n.xu_250.xmu.nsg13_lv_nmos[ids] @n.xu_251.xmu.nsg13_lv_nmos[ids] @n.xu_252.xmu.nsg13_lv_nmos[ids] @n.xu_253.xmu.nsg13_lv_nmos[ids] @n.xu_254.xmu.nsg13_lv_nmos[ids] @n.xu_255.xmu.nsg13_lv_nmos[ids] @n.xu_256.xmu.nsg13_lv_nmos[ids] @n.xu_257.xmu.nsg13_lv_nmos[ids] @n.xu_258.xmu.nsg13_lv_nmos[ids] @n.xu_259.xmu.nsg13_lv_nmos[ids] @n.xu_260.xmu.nsg13_lv_nmos[ids] @n.xu_261.xmu.nsg13_lv_nmos[ids] @n.xu_262.xmu.nsg13_lv_nmos[ids] @n.xu_263.xmu.nsg13_lv_nmos[ids] @n.xu_264.xmu.nsg13_lv_nmos[ids] @n.xu_265.xmu.nsg13_lv_nmos[ids] @n.xu_266.xmu.nsg13_lv_nmos[ids] @n.xu_267.xmu.nsg13_lv_nmos[ids] @n.xu_268.xmu.nsg13_lv_nmos[ids] @n.xu_269.xmu.nsg13_lv_nmos[ids] @n.xu_270.xmu.nsg13_lv_nmos[ids] @n.xu_271.xmu.nsg13_lv_nmos[ids] @n.xu_272.xmu.nsg13_lv_nmos[ids] @n.xu_273.xmu.nsg13_lv_nmos[ids] @n.xu_274.xmu.nsg13_lv_nmos[ids] @n.xu_275.xmu.nsg13_lv_nmos[ids] @n.xu_276.xmu.nsg13_lv_nmos[ids] @n.xu_277.xmu.nsg13_lv_nmos[ids] @n.xu_278.xmu.nsg13_lv_nmos[ids] @n.xu_279.xmu.nsg13_lv_nmos[ids] @n.xu_280.xmu.nsg13_lv_nmos[ids] @n.xu_281.xmu.nsg13_lv_nmos[ids] @n.xu_282.xmu.nsg13_lv_nmos[ids] @n.xu_283.xmu.nsg13_lv_nmos[ids] @n.xu_284.xmu.nsg13_lv_nmos[ids] @n.xu_285.xmu.nsg13_lv_nmos[ids] @n.xu_286.xmu.nsg13_lv_nmos[ids] @n.xu_287.xmu.nsg13_lv_nmos[ids] @n.xu_288.xmu.nsg13_lv_nmos[ids] @n.xu_289.xmu.nsg13_lv_nmos[ids] @n.xu_290.xmu.nsg13_lv_nmos[ids] @n.xu_291.xmu.nsg13_lv_nmos[ids] @n.xu_292.xmu.nsg13_lv_nmos[ids] @n.xu_293.xmu.nsg13_lv_nmos[ids] @n.xu_294.xmu.nsg13_lv_nmos[ids] @n.xu_295.xmu.nsg13_lv_nmos[ids] @n.xu_296.xmu.nsg13_lv_nmos[ids] @n.xu_297.xmu.nsg13_lv_nmos[ids] @n.xu_298.xmu.nsg13_lv_nmos[ids] @n.xu_299.xmu.nsg13_lv_nmos[ids]
echo BENCH_DONE
.endc
.end
