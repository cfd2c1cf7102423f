* aggressor_tree: the full RC net, written by tests/cases/nets/write_cases.py from the same segment list as its SPEF
.subckt aggressor_tree drv a7 b10 c8
r1 drv t1 24.01
r2 t1 t2 25.21
r3 t2 t3 26.41
r4 t3 t4 27.61
r5 t4 t5 28.81
r6 t5 t6 30.01
r7 t6 t7 31.21
r8 t7 t8 32.41
r9 t8 t9 33.61
r10 t3 a1 37.02
r11 a1 a2 38.72
r12 a2 a3 40.42
r13 a3 a4 42.12
r14 a4 a5 43.82
r15 a5 a6 45.52
r16 a6 a7 47.22
r17 t6 b1 21.03
r18 b1 b2 23.33
r19 b2 b3 25.63
r20 b3 b4 27.93
r21 b4 b5 30.23
r22 b5 b6 32.53
r23 b6 b7 34.83
r24 b7 b8 37.13
r25 b8 b9 39.43
r26 b9 b10 41.73
r27 t9 c1 29.04
r28 c1 c2 30.44
r29 c2 c3 31.84
r30 c3 c4 33.24
r31 c4 c5 34.64
r32 c5 c6 36.04
r33 c6 c7 37.44
r34 c7 c8 38.84
c1 t1 0 2.11f
c2 t2 0 2.21f
c3 t3 0 2.31f
c4 t4 0 2.41f
c5 t5 0 2.51f
c6 t6 0 2.61f
c7 t7 0 2.71f
c8 t8 0 2.81f
c9 t9 0 2.91f
c10 a1 0 1.32f
c11 a2 0 1.52f
c12 a3 0 1.72f
c13 a4 0 1.92f
c14 a5 0 2.12f
c15 a6 0 2.32f
c16 a7 0 2.52f
c17 a7 0 2.2f
c18 b1 0 1.73f
c19 b2 0 1.83f
c20 b3 0 1.93f
c21 b4 0 2.03f
c22 b5 0 2.13f
c23 b6 0 2.23f
c24 b7 0 2.33f
c25 b8 0 2.43f
c26 b9 0 2.53f
c27 b10 0 2.63f
c28 b10 0 1.4f
c29 c1 0 2.44f
c30 c2 0 2.54f
c31 c3 0 2.64f
c32 c4 0 2.74f
c33 c5 0 2.84f
c34 c6 0 2.94f
c35 c7 0 3.04f
c36 c8 0 3.14f
c37 c8 0 3.3f
* Couplings to the net aggressor are tied to ground, because the SPEF has no *D_NET for that net and the reader grounds their far end
c38 t5 0 0.453f
c39 t6 0 0.523f
c40 t7 0 0.593f
c41 t8 0 0.663f
c42 t9 0 0.733f
c43 c1 0 0.803f
c44 c2 0 0.873f
c45 c3 0 0.943f
c46 c4 0 1.013f
c47 c5 0 1.083f
c48 c6 0 1.153f
c49 c7 0 1.223f
.ends aggressor_tree
