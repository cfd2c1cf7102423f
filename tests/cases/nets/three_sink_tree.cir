* three_sink_tree: the full RC net, written by tests/cases/nets/write_cases.py from the same segment list as its SPEF
.subckt three_sink_tree drv a6 b9 c14
r1 drv t1 20
r2 t1 t2 21
r3 t2 t3 22
r4 t3 t4 23
r5 t4 t5 24
r6 t5 t6 25
r7 t6 t7 26
r8 t7 t8 27
r9 t8 t9 28
r10 t9 t10 29
r11 t4 a1 35
r12 a1 a2 36
r13 a2 a3 37
r14 a3 a4 38
r15 a4 a5 39
r16 a5 a6 40
r17 t7 b1 25
r18 b1 b2 26
r19 b2 b3 27
r20 b3 b4 28
r21 b4 b5 29
r22 b5 b6 30
r23 b6 b7 31
r24 b7 b8 32
r25 b8 b9 33
r26 t10 c1 30
r27 c1 c2 31
r28 c2 c3 32
r29 c3 c4 33
r30 c4 c5 34
r31 c5 c6 35
r32 c6 c7 36
r33 c7 c8 37
r34 c8 c9 38
r35 c9 c10 39
r36 c10 c11 40
r37 c11 c12 41
r38 c12 c13 42
r39 c13 c14 43
c1 t1 0 2f
c2 t2 0 2.1f
c3 t3 0 2.2f
c4 t4 0 2.3f
c5 t5 0 2.4f
c6 t6 0 2.5f
c7 t7 0 2.6f
c8 t8 0 2.7f
c9 t9 0 2.8f
c10 t10 0 2.9f
c11 a1 0 1.5f
c12 a2 0 1.6f
c13 a3 0 1.7f
c14 a4 0 1.8f
c15 a5 0 1.9f
c16 a6 0 2f
c17 a6 0 1f
c18 b1 0 3f
c19 b2 0 3.1f
c20 b3 0 3.2f
c21 b4 0 3.3f
c22 b5 0 3.4f
c23 b6 0 3.5f
c24 b7 0 3.6f
c25 b8 0 3.7f
c26 b9 0 3.8f
c27 b9 0 2f
c28 c1 0 2.5f
c29 c2 0 2.6f
c30 c3 0 2.7f
c31 c4 0 2.8f
c32 c5 0 2.9f
c33 c6 0 3f
c34 c7 0 3.1f
c35 c8 0 3.2f
c36 c9 0 3.3f
c37 c10 0 3.4f
c38 c11 0 3.5f
c39 c12 0 3.6f
c40 c13 0 3.7f
c41 c14 0 3.8f
c42 c14 0 3f
.ends three_sink_tree
