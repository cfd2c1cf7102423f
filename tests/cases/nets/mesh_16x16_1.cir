* mesh_16x16_1: the full RC net, written by tests/cases/nets/write_cases.py from the same segment list as its SPEF
.subckt mesh_16x16_1 drv m15_15 m8_15 m15_5
r1 drv m0_0 10
r2 m0_0 m0_1 10
r3 m0_0 m1_0 10
r4 m0_1 m0_2 10
r5 m0_1 m1_1 10
r6 m0_2 m0_3 10
r7 m0_2 m1_2 10
r8 m0_3 m0_4 10
r9 m0_3 m1_3 10
r10 m0_4 m0_5 10
r11 m0_4 m1_4 10
r12 m0_5 m0_6 10
r13 m0_5 m1_5 10
r14 m0_6 m0_7 10
r15 m0_6 m1_6 10
r16 m0_7 m0_8 10
r17 m0_7 m1_7 10
r18 m0_8 m0_9 10
r19 m0_8 m1_8 10
r20 m0_9 m0_10 10
r21 m0_9 m1_9 10
r22 m0_10 m0_11 10
r23 m0_10 m1_10 10
r24 m0_11 m0_12 10
r25 m0_11 m1_11 10
r26 m0_12 m0_13 10
r27 m0_12 m1_12 10
r28 m0_13 m0_14 10
r29 m0_13 m1_13 10
r30 m0_14 m0_15 10
r31 m0_14 m1_14 10
r32 m0_15 m1_15 10
r33 m1_0 m1_1 10
r34 m1_0 m2_0 10
r35 m1_1 m1_2 10
r36 m1_1 m2_1 10
r37 m1_2 m1_3 10
r38 m1_2 m2_2 10
r39 m1_3 m1_4 10
r40 m1_3 m2_3 10
r41 m1_4 m1_5 10
r42 m1_4 m2_4 10
r43 m1_5 m1_6 10
r44 m1_5 m2_5 10
r45 m1_6 m1_7 10
r46 m1_6 m2_6 10
r47 m1_7 m1_8 10
r48 m1_7 m2_7 10
r49 m1_8 m1_9 10
r50 m1_8 m2_8 10
r51 m1_9 m1_10 10
r52 m1_9 m2_9 10
r53 m1_10 m1_11 10
r54 m1_10 m2_10 10
r55 m1_11 m1_12 10
r56 m1_11 m2_11 10
r57 m1_12 m1_13 10
r58 m1_12 m2_12 10
r59 m1_13 m1_14 10
r60 m1_13 m2_13 10
r61 m1_14 m1_15 10
r62 m1_14 m2_14 10
r63 m1_15 m2_15 10
r64 m2_0 m2_1 10
r65 m2_0 m3_0 10
r66 m2_1 m2_2 10
r67 m2_1 m3_1 10
r68 m2_2 m2_3 10
r69 m2_2 m3_2 10
r70 m2_3 m2_4 10
r71 m2_3 m3_3 10
r72 m2_4 m2_5 10
r73 m2_4 m3_4 10
r74 m2_5 m2_6 10
r75 m2_5 m3_5 10
r76 m2_6 m2_7 10
r77 m2_6 m3_6 10
r78 m2_7 m2_8 10
r79 m2_7 m3_7 10
r80 m2_8 m2_9 10
r81 m2_8 m3_8 10
r82 m2_9 m2_10 10
r83 m2_9 m3_9 10
r84 m2_10 m2_11 10
r85 m2_10 m3_10 10
r86 m2_11 m2_12 10
r87 m2_11 m3_11 10
r88 m2_12 m2_13 10
r89 m2_12 m3_12 10
r90 m2_13 m2_14 10
r91 m2_13 m3_13 10
r92 m2_14 m2_15 10
r93 m2_14 m3_14 10
r94 m2_15 m3_15 10
r95 m3_0 m3_1 10
r96 m3_0 m4_0 10
r97 m3_1 m3_2 10
r98 m3_1 m4_1 10
r99 m3_2 m3_3 10
r100 m3_2 m4_2 10
r101 m3_3 m3_4 10
r102 m3_3 m4_3 10
r103 m3_4 m3_5 10
r104 m3_4 m4_4 10
r105 m3_5 m3_6 10
r106 m3_5 m4_5 10
r107 m3_6 m3_7 10
r108 m3_6 m4_6 10
r109 m3_7 m3_8 10
r110 m3_7 m4_7 10
r111 m3_8 m3_9 10
r112 m3_8 m4_8 10
r113 m3_9 m3_10 10
r114 m3_9 m4_9 10
r115 m3_10 m3_11 10
r116 m3_10 m4_10 10
r117 m3_11 m3_12 10
r118 m3_11 m4_11 10
r119 m3_12 m3_13 10
r120 m3_12 m4_12 10
r121 m3_13 m3_14 10
r122 m3_13 m4_13 10
r123 m3_14 m3_15 10
r124 m3_14 m4_14 10
r125 m3_15 m4_15 10
r126 m4_0 m4_1 10
r127 m4_0 m5_0 10
r128 m4_1 m4_2 10
r129 m4_1 m5_1 10
r130 m4_2 m4_3 10
r131 m4_2 m5_2 10
r132 m4_3 m4_4 10
r133 m4_3 m5_3 10
r134 m4_4 m4_5 10
r135 m4_4 m5_4 10
r136 m4_5 m4_6 10
r137 m4_5 m5_5 10
r138 m4_6 m4_7 10
r139 m4_6 m5_6 10
r140 m4_7 m4_8 10
r141 m4_7 m5_7 10
r142 m4_8 m4_9 10
r143 m4_8 m5_8 10
r144 m4_9 m4_10 10
r145 m4_9 m5_9 10
r146 m4_10 m4_11 10
r147 m4_10 m5_10 10
r148 m4_11 m4_12 10
r149 m4_11 m5_11 10
r150 m4_12 m4_13 10
r151 m4_12 m5_12 10
r152 m4_13 m4_14 10
r153 m4_13 m5_13 10
r154 m4_14 m4_15 10
r155 m4_14 m5_14 10
r156 m4_15 m5_15 10
r157 m5_0 m5_1 10
r158 m5_0 m6_0 10
r159 m5_1 m5_2 10
r160 m5_1 m6_1 10
r161 m5_2 m5_3 10
r162 m5_2 m6_2 10
r163 m5_3 m5_4 10
r164 m5_3 m6_3 10
r165 m5_4 m5_5 10
r166 m5_4 m6_4 10
r167 m5_5 m5_6 10
r168 m5_5 m6_5 10
r169 m5_6 m5_7 10
r170 m5_6 m6_6 10
r171 m5_7 m5_8 10
r172 m5_7 m6_7 10
r173 m5_8 m5_9 10
r174 m5_8 m6_8 10
r175 m5_9 m5_10 10
r176 m5_9 m6_9 10
r177 m5_10 m5_11 10
r178 m5_10 m6_10 10
r179 m5_11 m5_12 10
r180 m5_11 m6_11 10
r181 m5_12 m5_13 10
r182 m5_12 m6_12 10
r183 m5_13 m5_14 10
r184 m5_13 m6_13 10
r185 m5_14 m5_15 10
r186 m5_14 m6_14 10
r187 m5_15 m6_15 10
r188 m6_0 m6_1 10
r189 m6_0 m7_0 10
r190 m6_1 m6_2 10
r191 m6_1 m7_1 10
r192 m6_2 m6_3 10
r193 m6_2 m7_2 10
r194 m6_3 m6_4 10
r195 m6_3 m7_3 10
r196 m6_4 m6_5 10
r197 m6_4 m7_4 10
r198 m6_5 m6_6 10
r199 m6_5 m7_5 10
r200 m6_6 m6_7 10
r201 m6_6 m7_6 10
r202 m6_7 m6_8 10
r203 m6_7 m7_7 10
r204 m6_8 m6_9 10
r205 m6_8 m7_8 10
r206 m6_9 m6_10 10
r207 m6_9 m7_9 10
r208 m6_10 m6_11 10
r209 m6_10 m7_10 10
r210 m6_11 m6_12 10
r211 m6_11 m7_11 10
r212 m6_12 m6_13 10
r213 m6_12 m7_12 10
r214 m6_13 m6_14 10
r215 m6_13 m7_13 10
r216 m6_14 m6_15 10
r217 m6_14 m7_14 10
r218 m6_15 m7_15 10
r219 m7_0 m7_1 10
r220 m7_0 m8_0 10
r221 m7_1 m7_2 10
r222 m7_1 m8_1 10
r223 m7_2 m7_3 10
r224 m7_2 m8_2 10
r225 m7_3 m7_4 10
r226 m7_3 m8_3 10
r227 m7_4 m7_5 10
r228 m7_4 m8_4 10
r229 m7_5 m7_6 10
r230 m7_5 m8_5 10
r231 m7_6 m7_7 10
r232 m7_6 m8_6 10
r233 m7_7 m7_8 10
r234 m7_7 m8_7 10
r235 m7_8 m7_9 10
r236 m7_8 m8_8 10
r237 m7_9 m7_10 10
r238 m7_9 m8_9 10
r239 m7_10 m7_11 10
r240 m7_10 m8_10 10
r241 m7_11 m7_12 10
r242 m7_11 m8_11 10
r243 m7_12 m7_13 10
r244 m7_12 m8_12 10
r245 m7_13 m7_14 10
r246 m7_13 m8_13 10
r247 m7_14 m7_15 10
r248 m7_14 m8_14 10
r249 m7_15 m8_15 10
r250 m8_0 m8_1 10
r251 m8_0 m9_0 10
r252 m8_1 m8_2 10
r253 m8_1 m9_1 10
r254 m8_2 m8_3 10
r255 m8_2 m9_2 10
r256 m8_3 m8_4 10
r257 m8_3 m9_3 10
r258 m8_4 m8_5 10
r259 m8_4 m9_4 10
r260 m8_5 m8_6 10
r261 m8_5 m9_5 10
r262 m8_6 m8_7 10
r263 m8_6 m9_6 10
r264 m8_7 m8_8 10
r265 m8_7 m9_7 10
r266 m8_8 m8_9 10
r267 m8_8 m9_8 10
r268 m8_9 m8_10 10
r269 m8_9 m9_9 10
r270 m8_10 m8_11 10
r271 m8_10 m9_10 10
r272 m8_11 m8_12 10
r273 m8_11 m9_11 10
r274 m8_12 m8_13 10
r275 m8_12 m9_12 10
r276 m8_13 m8_14 10
r277 m8_13 m9_13 10
r278 m8_14 m8_15 10
r279 m8_14 m9_14 10
r280 m8_15 m9_15 10
r281 m9_0 m9_1 10
r282 m9_0 m10_0 10
r283 m9_1 m9_2 10
r284 m9_1 m10_1 10
r285 m9_2 m9_3 10
r286 m9_2 m10_2 10
r287 m9_3 m9_4 10
r288 m9_3 m10_3 10
r289 m9_4 m9_5 10
r290 m9_4 m10_4 10
r291 m9_5 m9_6 10
r292 m9_5 m10_5 10
r293 m9_6 m9_7 10
r294 m9_6 m10_6 10
r295 m9_7 m9_8 10
r296 m9_7 m10_7 10
r297 m9_8 m9_9 10
r298 m9_8 m10_8 10
r299 m9_9 m9_10 10
r300 m9_9 m10_9 10
r301 m9_10 m9_11 10
r302 m9_10 m10_10 10
r303 m9_11 m9_12 10
r304 m9_11 m10_11 10
r305 m9_12 m9_13 10
r306 m9_12 m10_12 10
r307 m9_13 m9_14 10
r308 m9_13 m10_13 10
r309 m9_14 m9_15 10
r310 m9_14 m10_14 10
r311 m9_15 m10_15 10
r312 m10_0 m10_1 10
r313 m10_0 m11_0 10
r314 m10_1 m10_2 10
r315 m10_1 m11_1 10
r316 m10_2 m10_3 10
r317 m10_2 m11_2 10
r318 m10_3 m10_4 10
r319 m10_3 m11_3 10
r320 m10_4 m10_5 10
r321 m10_4 m11_4 10
r322 m10_5 m10_6 10
r323 m10_5 m11_5 10
r324 m10_6 m10_7 10
r325 m10_6 m11_6 10
r326 m10_7 m10_8 10
r327 m10_7 m11_7 10
r328 m10_8 m10_9 10
r329 m10_8 m11_8 10
r330 m10_9 m10_10 10
r331 m10_9 m11_9 10
r332 m10_10 m10_11 10
r333 m10_10 m11_10 10
r334 m10_11 m10_12 10
r335 m10_11 m11_11 10
r336 m10_12 m10_13 10
r337 m10_12 m11_12 10
r338 m10_13 m10_14 10
r339 m10_13 m11_13 10
r340 m10_14 m10_15 10
r341 m10_14 m11_14 10
r342 m10_15 m11_15 10
r343 m11_0 m11_1 10
r344 m11_0 m12_0 10
r345 m11_1 m11_2 10
r346 m11_1 m12_1 10
r347 m11_2 m11_3 10
r348 m11_2 m12_2 10
r349 m11_3 m11_4 10
r350 m11_3 m12_3 10
r351 m11_4 m11_5 10
r352 m11_4 m12_4 10
r353 m11_5 m11_6 10
r354 m11_5 m12_5 10
r355 m11_6 m11_7 10
r356 m11_6 m12_6 10
r357 m11_7 m11_8 10
r358 m11_7 m12_7 10
r359 m11_8 m11_9 10
r360 m11_8 m12_8 10
r361 m11_9 m11_10 10
r362 m11_9 m12_9 10
r363 m11_10 m11_11 10
r364 m11_10 m12_10 10
r365 m11_11 m11_12 10
r366 m11_11 m12_11 10
r367 m11_12 m11_13 10
r368 m11_12 m12_12 10
r369 m11_13 m11_14 10
r370 m11_13 m12_13 10
r371 m11_14 m11_15 10
r372 m11_14 m12_14 10
r373 m11_15 m12_15 10
r374 m12_0 m12_1 10
r375 m12_0 m13_0 10
r376 m12_1 m12_2 10
r377 m12_1 m13_1 10
r378 m12_2 m12_3 10
r379 m12_2 m13_2 10
r380 m12_3 m12_4 10
r381 m12_3 m13_3 10
r382 m12_4 m12_5 10
r383 m12_4 m13_4 10
r384 m12_5 m12_6 10
r385 m12_5 m13_5 10
r386 m12_6 m12_7 10
r387 m12_6 m13_6 10
r388 m12_7 m12_8 10
r389 m12_7 m13_7 10
r390 m12_8 m12_9 10
r391 m12_8 m13_8 10
r392 m12_9 m12_10 10
r393 m12_9 m13_9 10
r394 m12_10 m12_11 10
r395 m12_10 m13_10 10
r396 m12_11 m12_12 10
r397 m12_11 m13_11 10
r398 m12_12 m12_13 10
r399 m12_12 m13_12 10
r400 m12_13 m12_14 10
r401 m12_13 m13_13 10
r402 m12_14 m12_15 10
r403 m12_14 m13_14 10
r404 m12_15 m13_15 10
r405 m13_0 m13_1 10
r406 m13_0 m14_0 10
r407 m13_1 m13_2 10
r408 m13_1 m14_1 10
r409 m13_2 m13_3 10
r410 m13_2 m14_2 10
r411 m13_3 m13_4 10
r412 m13_3 m14_3 10
r413 m13_4 m13_5 10
r414 m13_4 m14_4 10
r415 m13_5 m13_6 10
r416 m13_5 m14_5 10
r417 m13_6 m13_7 10
r418 m13_6 m14_6 10
r419 m13_7 m13_8 10
r420 m13_7 m14_7 10
r421 m13_8 m13_9 10
r422 m13_8 m14_8 10
r423 m13_9 m13_10 10
r424 m13_9 m14_9 10
r425 m13_10 m13_11 10
r426 m13_10 m14_10 10
r427 m13_11 m13_12 10
r428 m13_11 m14_11 10
r429 m13_12 m13_13 10
r430 m13_12 m14_12 10
r431 m13_13 m13_14 10
r432 m13_13 m14_13 10
r433 m13_14 m13_15 10
r434 m13_14 m14_14 10
r435 m13_15 m14_15 10
r436 m14_0 m14_1 10
r437 m14_0 m15_0 10
r438 m14_1 m14_2 10
r439 m14_1 m15_1 10
r440 m14_2 m14_3 10
r441 m14_2 m15_2 10
r442 m14_3 m14_4 10
r443 m14_3 m15_3 10
r444 m14_4 m14_5 10
r445 m14_4 m15_4 10
r446 m14_5 m14_6 10
r447 m14_5 m15_5 10
r448 m14_6 m14_7 10
r449 m14_6 m15_6 10
r450 m14_7 m14_8 10
r451 m14_7 m15_7 10
r452 m14_8 m14_9 10
r453 m14_8 m15_8 10
r454 m14_9 m14_10 10
r455 m14_9 m15_9 10
r456 m14_10 m14_11 10
r457 m14_10 m15_10 10
r458 m14_11 m14_12 10
r459 m14_11 m15_11 10
r460 m14_12 m14_13 10
r461 m14_12 m15_12 10
r462 m14_13 m14_14 10
r463 m14_13 m15_13 10
r464 m14_14 m14_15 10
r465 m14_14 m15_14 10
r466 m14_15 m15_15 10
r467 m15_0 m15_1 10
r468 m15_1 m15_2 10
r469 m15_2 m15_3 10
r470 m15_3 m15_4 10
r471 m15_4 m15_5 10
r472 m15_5 m15_6 10
r473 m15_6 m15_7 10
r474 m15_7 m15_8 10
r475 m15_8 m15_9 10
r476 m15_9 m15_10 10
r477 m15_10 m15_11 10
r478 m15_11 m15_12 10
r479 m15_12 m15_13 10
r480 m15_13 m15_14 10
r481 m15_14 m15_15 10
c1 m0_0 0 1f
c2 m0_1 0 1f
c3 m0_2 0 1f
c4 m0_3 0 1f
c5 m0_4 0 1f
c6 m0_5 0 1f
c7 m0_6 0 1f
c8 m0_7 0 1f
c9 m0_8 0 1f
c10 m0_9 0 1f
c11 m0_10 0 1f
c12 m0_11 0 1f
c13 m0_12 0 1f
c14 m0_13 0 1f
c15 m0_14 0 1f
c16 m0_15 0 1f
c17 m1_0 0 1f
c18 m1_1 0 1f
c19 m1_2 0 1f
c20 m1_3 0 1f
c21 m1_4 0 1f
c22 m1_5 0 1f
c23 m1_6 0 1f
c24 m1_7 0 1f
c25 m1_8 0 1f
c26 m1_9 0 1f
c27 m1_10 0 1f
c28 m1_11 0 1f
c29 m1_12 0 1f
c30 m1_13 0 1f
c31 m1_14 0 1f
c32 m1_15 0 1f
c33 m2_0 0 1f
c34 m2_1 0 1f
c35 m2_2 0 1f
c36 m2_3 0 1f
c37 m2_4 0 1f
c38 m2_5 0 1f
c39 m2_6 0 1f
c40 m2_7 0 1f
c41 m2_8 0 1f
c42 m2_9 0 1f
c43 m2_10 0 1f
c44 m2_11 0 1f
c45 m2_12 0 1f
c46 m2_13 0 1f
c47 m2_14 0 1f
c48 m2_15 0 1f
c49 m3_0 0 1f
c50 m3_1 0 1f
c51 m3_2 0 1f
c52 m3_3 0 1f
c53 m3_4 0 1f
c54 m3_5 0 1f
c55 m3_6 0 1f
c56 m3_7 0 1f
c57 m3_8 0 1f
c58 m3_9 0 1f
c59 m3_10 0 1f
c60 m3_11 0 1f
c61 m3_12 0 1f
c62 m3_13 0 1f
c63 m3_14 0 1f
c64 m3_15 0 1f
c65 m4_0 0 1f
c66 m4_1 0 1f
c67 m4_2 0 1f
c68 m4_3 0 1f
c69 m4_4 0 1f
c70 m4_5 0 1f
c71 m4_6 0 1f
c72 m4_7 0 1f
c73 m4_8 0 1f
c74 m4_9 0 1f
c75 m4_10 0 1f
c76 m4_11 0 1f
c77 m4_12 0 1f
c78 m4_13 0 1f
c79 m4_14 0 1f
c80 m4_15 0 1f
c81 m5_0 0 1f
c82 m5_1 0 1f
c83 m5_2 0 1f
c84 m5_3 0 1f
c85 m5_4 0 1f
c86 m5_5 0 1f
c87 m5_6 0 1f
c88 m5_7 0 1f
c89 m5_8 0 1f
c90 m5_9 0 1f
c91 m5_10 0 1f
c92 m5_11 0 1f
c93 m5_12 0 1f
c94 m5_13 0 1f
c95 m5_14 0 1f
c96 m5_15 0 1f
c97 m6_0 0 1f
c98 m6_1 0 1f
c99 m6_2 0 1f
c100 m6_3 0 1f
c101 m6_4 0 1f
c102 m6_5 0 1f
c103 m6_6 0 1f
c104 m6_7 0 1f
c105 m6_8 0 1f
c106 m6_9 0 1f
c107 m6_10 0 1f
c108 m6_11 0 1f
c109 m6_12 0 1f
c110 m6_13 0 1f
c111 m6_14 0 1f
c112 m6_15 0 1f
c113 m7_0 0 1f
c114 m7_1 0 1f
c115 m7_2 0 1f
c116 m7_3 0 1f
c117 m7_4 0 1f
c118 m7_5 0 1f
c119 m7_6 0 1f
c120 m7_7 0 1f
c121 m7_8 0 1f
c122 m7_9 0 1f
c123 m7_10 0 1f
c124 m7_11 0 1f
c125 m7_12 0 1f
c126 m7_13 0 1f
c127 m7_14 0 1f
c128 m7_15 0 1f
c129 m8_0 0 1f
c130 m8_1 0 1f
c131 m8_2 0 1f
c132 m8_3 0 1f
c133 m8_4 0 1f
c134 m8_5 0 1f
c135 m8_6 0 1f
c136 m8_7 0 1f
c137 m8_8 0 1f
c138 m8_9 0 1f
c139 m8_10 0 1f
c140 m8_11 0 1f
c141 m8_12 0 1f
c142 m8_13 0 1f
c143 m8_14 0 1f
c144 m8_15 0 1f
c145 m9_0 0 1f
c146 m9_1 0 1f
c147 m9_2 0 1f
c148 m9_3 0 1f
c149 m9_4 0 1f
c150 m9_5 0 1f
c151 m9_6 0 1f
c152 m9_7 0 1f
c153 m9_8 0 1f
c154 m9_9 0 1f
c155 m9_10 0 1f
c156 m9_11 0 1f
c157 m9_12 0 1f
c158 m9_13 0 1f
c159 m9_14 0 1f
c160 m9_15 0 1f
c161 m10_0 0 1f
c162 m10_1 0 1f
c163 m10_2 0 1f
c164 m10_3 0 1f
c165 m10_4 0 1f
c166 m10_5 0 1f
c167 m10_6 0 1f
c168 m10_7 0 1f
c169 m10_8 0 1f
c170 m10_9 0 1f
c171 m10_10 0 1f
c172 m10_11 0 1f
c173 m10_12 0 1f
c174 m10_13 0 1f
c175 m10_14 0 1f
c176 m10_15 0 1f
c177 m11_0 0 1f
c178 m11_1 0 1f
c179 m11_2 0 1f
c180 m11_3 0 1f
c181 m11_4 0 1f
c182 m11_5 0 1f
c183 m11_6 0 1f
c184 m11_7 0 1f
c185 m11_8 0 1f
c186 m11_9 0 1f
c187 m11_10 0 1f
c188 m11_11 0 1f
c189 m11_12 0 1f
c190 m11_13 0 1f
c191 m11_14 0 1f
c192 m11_15 0 1f
c193 m12_0 0 1f
c194 m12_1 0 1f
c195 m12_2 0 1f
c196 m12_3 0 1f
c197 m12_4 0 1f
c198 m12_5 0 1f
c199 m12_6 0 1f
c200 m12_7 0 1f
c201 m12_8 0 1f
c202 m12_9 0 1f
c203 m12_10 0 1f
c204 m12_11 0 1f
c205 m12_12 0 1f
c206 m12_13 0 1f
c207 m12_14 0 1f
c208 m12_15 0 1f
c209 m13_0 0 1f
c210 m13_1 0 1f
c211 m13_2 0 1f
c212 m13_3 0 1f
c213 m13_4 0 1f
c214 m13_5 0 1f
c215 m13_6 0 1f
c216 m13_7 0 1f
c217 m13_8 0 1f
c218 m13_9 0 1f
c219 m13_10 0 1f
c220 m13_11 0 1f
c221 m13_12 0 1f
c222 m13_13 0 1f
c223 m13_14 0 1f
c224 m13_15 0 1f
c225 m14_0 0 1f
c226 m14_1 0 1f
c227 m14_2 0 1f
c228 m14_3 0 1f
c229 m14_4 0 1f
c230 m14_5 0 1f
c231 m14_6 0 1f
c232 m14_7 0 1f
c233 m14_8 0 1f
c234 m14_9 0 1f
c235 m14_10 0 1f
c236 m14_11 0 1f
c237 m14_12 0 1f
c238 m14_13 0 1f
c239 m14_14 0 1f
c240 m14_15 0 1f
c241 m15_0 0 1f
c242 m15_1 0 1f
c243 m15_2 0 1f
c244 m15_3 0 1f
c245 m15_4 0 1f
c246 m15_5 0 1f
c247 m15_6 0 1f
c248 m15_7 0 1f
c249 m15_8 0 1f
c250 m15_9 0 1f
c251 m15_10 0 1f
c252 m15_11 0 1f
c253 m15_12 0 1f
c254 m15_13 0 1f
c255 m15_14 0 1f
c256 m15_15 0 1f
c257 m15_15 0 2f
c258 m8_15 0 3f
c259 m15_5 0 1f
.ends mesh_16x16_1
