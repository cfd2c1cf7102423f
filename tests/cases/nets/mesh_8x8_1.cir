* mesh_8x8_1: the full RC net, written by tests/cases/nets/write_cases.py from the same segment list as its SPEF
.subckt mesh_8x8_1 drv m7_7 m4_7 m7_2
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
r16 m0_7 m1_7 10
r17 m1_0 m1_1 10
r18 m1_0 m2_0 10
r19 m1_1 m1_2 10
r20 m1_1 m2_1 10
r21 m1_2 m1_3 10
r22 m1_2 m2_2 10
r23 m1_3 m1_4 10
r24 m1_3 m2_3 10
r25 m1_4 m1_5 10
r26 m1_4 m2_4 10
r27 m1_5 m1_6 10
r28 m1_5 m2_5 10
r29 m1_6 m1_7 10
r30 m1_6 m2_6 10
r31 m1_7 m2_7 10
r32 m2_0 m2_1 10
r33 m2_0 m3_0 10
r34 m2_1 m2_2 10
r35 m2_1 m3_1 10
r36 m2_2 m2_3 10
r37 m2_2 m3_2 10
r38 m2_3 m2_4 10
r39 m2_3 m3_3 10
r40 m2_4 m2_5 10
r41 m2_4 m3_4 10
r42 m2_5 m2_6 10
r43 m2_5 m3_5 10
r44 m2_6 m2_7 10
r45 m2_6 m3_6 10
r46 m2_7 m3_7 10
r47 m3_0 m3_1 10
r48 m3_0 m4_0 10
r49 m3_1 m3_2 10
r50 m3_1 m4_1 10
r51 m3_2 m3_3 10
r52 m3_2 m4_2 10
r53 m3_3 m3_4 10
r54 m3_3 m4_3 10
r55 m3_4 m3_5 10
r56 m3_4 m4_4 10
r57 m3_5 m3_6 10
r58 m3_5 m4_5 10
r59 m3_6 m3_7 10
r60 m3_6 m4_6 10
r61 m3_7 m4_7 10
r62 m4_0 m4_1 10
r63 m4_0 m5_0 10
r64 m4_1 m4_2 10
r65 m4_1 m5_1 10
r66 m4_2 m4_3 10
r67 m4_2 m5_2 10
r68 m4_3 m4_4 10
r69 m4_3 m5_3 10
r70 m4_4 m4_5 10
r71 m4_4 m5_4 10
r72 m4_5 m4_6 10
r73 m4_5 m5_5 10
r74 m4_6 m4_7 10
r75 m4_6 m5_6 10
r76 m4_7 m5_7 10
r77 m5_0 m5_1 10
r78 m5_0 m6_0 10
r79 m5_1 m5_2 10
r80 m5_1 m6_1 10
r81 m5_2 m5_3 10
r82 m5_2 m6_2 10
r83 m5_3 m5_4 10
r84 m5_3 m6_3 10
r85 m5_4 m5_5 10
r86 m5_4 m6_4 10
r87 m5_5 m5_6 10
r88 m5_5 m6_5 10
r89 m5_6 m5_7 10
r90 m5_6 m6_6 10
r91 m5_7 m6_7 10
r92 m6_0 m6_1 10
r93 m6_0 m7_0 10
r94 m6_1 m6_2 10
r95 m6_1 m7_1 10
r96 m6_2 m6_3 10
r97 m6_2 m7_2 10
r98 m6_3 m6_4 10
r99 m6_3 m7_3 10
r100 m6_4 m6_5 10
r101 m6_4 m7_4 10
r102 m6_5 m6_6 10
r103 m6_5 m7_5 10
r104 m6_6 m6_7 10
r105 m6_6 m7_6 10
r106 m6_7 m7_7 10
r107 m7_0 m7_1 10
r108 m7_1 m7_2 10
r109 m7_2 m7_3 10
r110 m7_3 m7_4 10
r111 m7_4 m7_5 10
r112 m7_5 m7_6 10
r113 m7_6 m7_7 10
c1 m0_0 0 1f
c2 m0_1 0 1f
c3 m0_2 0 1f
c4 m0_3 0 1f
c5 m0_4 0 1f
c6 m0_5 0 1f
c7 m0_6 0 1f
c8 m0_7 0 1f
c9 m1_0 0 1f
c10 m1_1 0 1f
c11 m1_2 0 1f
c12 m1_3 0 1f
c13 m1_4 0 1f
c14 m1_5 0 1f
c15 m1_6 0 1f
c16 m1_7 0 1f
c17 m2_0 0 1f
c18 m2_1 0 1f
c19 m2_2 0 1f
c20 m2_3 0 1f
c21 m2_4 0 1f
c22 m2_5 0 1f
c23 m2_6 0 1f
c24 m2_7 0 1f
c25 m3_0 0 1f
c26 m3_1 0 1f
c27 m3_2 0 1f
c28 m3_3 0 1f
c29 m3_4 0 1f
c30 m3_5 0 1f
c31 m3_6 0 1f
c32 m3_7 0 1f
c33 m4_0 0 1f
c34 m4_1 0 1f
c35 m4_2 0 1f
c36 m4_3 0 1f
c37 m4_4 0 1f
c38 m4_5 0 1f
c39 m4_6 0 1f
c40 m4_7 0 1f
c41 m5_0 0 1f
c42 m5_1 0 1f
c43 m5_2 0 1f
c44 m5_3 0 1f
c45 m5_4 0 1f
c46 m5_5 0 1f
c47 m5_6 0 1f
c48 m5_7 0 1f
c49 m6_0 0 1f
c50 m6_1 0 1f
c51 m6_2 0 1f
c52 m6_3 0 1f
c53 m6_4 0 1f
c54 m6_5 0 1f
c55 m6_6 0 1f
c56 m6_7 0 1f
c57 m7_0 0 1f
c58 m7_1 0 1f
c59 m7_2 0 1f
c60 m7_3 0 1f
c61 m7_4 0 1f
c62 m7_5 0 1f
c63 m7_6 0 1f
c64 m7_7 0 1f
c65 m7_7 0 2f
c66 m4_7 0 3f
c67 m7_2 0 1f
.ends mesh_8x8_1
