* five_sink_tree: the full RC net, written by tests/cases/nets/write_cases.py from the same segment list as its SPEF
.subckt five_sink_tree drv t12 a11 d9 b15 e13
r1 drv t1 18.01
r2 t1 t2 19.31
r3 t2 t3 20.61
r4 t3 t4 21.91
r5 t4 t5 23.21
r6 t5 t6 24.51
r7 t6 t7 25.81
r8 t7 t8 27.11
r9 t8 t9 28.41
r10 t9 t10 29.71
r11 t10 t11 31.01
r12 t11 t12 32.31
r13 t3 a1 27.02
r14 a1 a2 28.52
r15 a2 a3 30.02
r16 a3 a4 31.52
r17 a4 a5 33.02
r18 a5 a6 34.52
r19 a6 a7 36.02
r20 a7 a8 37.52
r21 a8 a9 39.02
r22 a9 a10 40.52
r23 a10 a11 42.02
r24 a4 d1 41.03
r25 d1 d2 43.13
r26 d2 d3 45.23
r27 d3 d4 47.33
r28 d4 d5 49.43
r29 d5 d6 51.53
r30 d6 d7 53.63
r31 d7 d8 55.73
r32 d8 d9 57.83
r33 t8 b1 22.04
r34 b1 b2 23.14
r35 b2 b3 24.24
r36 b3 b4 25.34
r37 b4 b5 26.44
r38 b5 b6 27.54
r39 b6 b7 28.64
r40 b7 b8 29.74
r41 b8 b9 30.84
r42 b9 b10 31.94
r43 b10 b11 33.04
r44 b11 b12 34.14
r45 b12 b13 35.24
r46 b13 b14 36.34
r47 b14 b15 37.44
r48 b6 e1 33.05
r49 e1 e2 33.95
r50 e2 e3 34.85
r51 e3 e4 35.75
r52 e4 e5 36.65
r53 e5 e6 37.55
r54 e6 e7 38.45
r55 e7 e8 39.35
r56 e8 e9 40.25
r57 e9 e10 41.15
r58 e10 e11 42.05
r59 e11 e12 42.95
r60 e12 e13 43.85
c1 t1 0 1.91f
c2 t2 0 2.01f
c3 t3 0 2.11f
c4 t4 0 2.21f
c5 t5 0 2.31f
c6 t6 0 2.41f
c7 t7 0 2.51f
c8 t8 0 2.61f
c9 t9 0 2.71f
c10 t10 0 2.81f
c11 t11 0 2.91f
c12 t12 0 3.01f
c13 t12 0 2.4f
c14 a1 0 1.22f
c15 a2 0 1.42f
c16 a3 0 1.62f
c17 a4 0 1.82f
c18 a5 0 2.02f
c19 a6 0 2.22f
c20 a7 0 2.42f
c21 a8 0 2.62f
c22 a9 0 2.82f
c23 a10 0 3.02f
c24 a11 0 3.22f
c25 a11 0 1.6f
c26 d1 0 2.63f
c27 d2 0 2.73f
c28 d3 0 2.83f
c29 d4 0 2.93f
c30 d5 0 3.03f
c31 d6 0 3.13f
c32 d7 0 3.23f
c33 d8 0 3.33f
c34 d9 0 3.43f
c35 d9 0 3.1f
c36 b1 0 1.54f
c37 b2 0 1.64f
c38 b3 0 1.74f
c39 b4 0 1.84f
c40 b5 0 1.94f
c41 b6 0 2.04f
c42 b7 0 2.14f
c43 b8 0 2.24f
c44 b9 0 2.34f
c45 b10 0 2.44f
c46 b11 0 2.54f
c47 b12 0 2.64f
c48 b13 0 2.74f
c49 b14 0 2.84f
c50 b15 0 2.94f
c51 b15 0 1.1f
c52 e1 0 2.25f
c53 e2 0 2.35f
c54 e3 0 2.45f
c55 e4 0 2.55f
c56 e5 0 2.65f
c57 e6 0 2.75f
c58 e7 0 2.85f
c59 e8 0 2.95f
c60 e9 0 3.05f
c61 e10 0 3.15f
c62 e11 0 3.25f
c63 e12 0 3.35f
c64 e13 0 3.45f
c65 e13 0 2.7f
.ends five_sink_tree
