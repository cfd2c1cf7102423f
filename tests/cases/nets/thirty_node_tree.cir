* thirty_node_tree: the full RC net, written by tests/cases/nets/write_cases.py from the same segment list as its SPEF
.subckt thirty_node_tree drv a5 b7 c10
r1 drv t1 15
r2 t1 t2 16
r3 t2 t3 17
r4 t3 t4 18
r5 t4 t5 19
r6 t5 t6 20
r7 t6 t7 21
r8 t7 t8 22
r9 t3 a1 40
r10 a1 a2 41
r11 a2 a3 42
r12 a3 a4 43
r13 a4 a5 44
r14 t6 b1 22
r15 b1 b2 23
r16 b2 b3 24
r17 b3 b4 25
r18 b4 b5 26
r19 b5 b6 27
r20 b6 b7 28
r21 t8 c1 31
r22 c1 c2 32
r23 c2 c3 33
r24 c3 c4 34
r25 c4 c5 35
r26 c5 c6 36
r27 c6 c7 37
r28 c7 c8 38
r29 c8 c9 39
r30 c9 c10 40
c1 t1 0 2f
c2 t2 0 2.1f
c3 t3 0 2.2f
c4 t4 0 2.3f
c5 t5 0 2.4f
c6 t6 0 2.5f
c7 t7 0 2.6f
c8 t8 0 2.7f
c9 a1 0 1f
c10 a2 0 1.1f
c11 a3 0 1.2f
c12 a4 0 1.3f
c13 a5 0 1.4f
c14 a5 0 1.5f
c15 b1 0 3f
c16 b2 0 3.1f
c17 b3 0 3.2f
c18 b4 0 3.3f
c19 b5 0 3.4f
c20 b6 0 3.5f
c21 b7 0 3.6f
c22 b7 0 2.5f
c23 c1 0 2f
c24 c2 0 2.1f
c25 c3 0 2.2f
c26 c4 0 2.3f
c27 c5 0 2.4f
c28 c6 0 2.5f
c29 c7 0 2.6f
c30 c8 0 2.7f
c31 c9 0 2.8f
c32 c10 0 2.9f
c33 c10 0 1f
.ends thirty_node_tree
