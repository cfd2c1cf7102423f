* ivory_design: the full RC nets, written by tests/cases/design/write_design.py from the same segment list as its SPEF
.subckt ivory_design iap ibp icp ixp imp isp gap gbp glp fd nd xd md od ia3 ib2 ic2 ix2 im2 is3 ga2 gb2 gl3 fa4 fb9 fc13 na5 nb8 xw10 mw12 ot5
* in
r0_1 iap ia1 41.01
r0_2 ia1 ia2 43.31
r0_3 ia2 ia3 45.61
c0_1 ia1 0 1.21f
c0_2 ia2 0 1.41f
c0_3 ia3 0 1.61f
* nand_b
r1_1 ibp ib1 57.02
r1_2 ib1 ib2 60.12
c1_1 ib1 0 0.92f
c1_2 ib2 0 1.02f
* nand_c
r2_1 icp ic1 48.03
r2_2 ic1 ic2 50.73
c2_1 ic1 0 1.13f
c2_2 ic2 0 1.33f
* xor_b
r3_1 ixp ix1 62.04
r3_2 ix1 ix2 63.94
c3_1 ix1 0 0.84f
c3_2 ix2 0 1.14f
* mux_a1
r4_1 imp im1 53.05
r4_2 im1 im2 55.25
c4_1 im1 0 1.05f
c4_2 im2 0 1.15f
* mux_s
r5_1 isp is1 44.06
r5_2 is1 is2 45.66
r5_3 is2 is3 47.26
c5_1 is1 0 0.76f
c5_2 is2 0 0.96f
c5_3 is3 0 1.16f
* g1
r6_1 gap ga1 66.07
r6_2 ga1 ga2 68.97
c6_1 ga1 0 1.37f
c6_2 ga2 0 1.47f
* g2
r7_1 gbp gb1 39.08
r7_2 gb1 gb2 42.38
c7_1 gb1 0 1.48f
c7_2 gb2 0 1.68f
* glue
r8_1 glp gl1 34.09
r8_2 gl1 gl2 36.19
r8_3 gl2 gl3 38.29
c8_1 gl1 0 1.69f
c8_2 gl2 0 1.79f
c8_3 gl3 0 1.89f
* fan
r9_1 fd ft1 22.01
r9_2 ft1 ft2 23.41
r9_3 ft2 ft3 24.81
r9_4 ft3 ft4 26.21
r9_5 ft4 ft5 27.61
r9_6 ft5 ft6 29.01
r9_7 ft2 fa1 35.02
r9_8 fa1 fa2 36.82
r9_9 fa2 fa3 38.62
r9_10 fa3 fa4 40.42
r9_11 ft4 fb1 27.03
r9_12 fb1 fb2 28.13
r9_13 fb2 fb3 29.23
r9_14 fb3 fb4 30.33
r9_15 fb4 fb5 31.43
r9_16 fb5 fb6 32.53
r9_17 fb6 fb7 33.63
r9_18 fb7 fb8 34.73
r9_19 fb8 fb9 35.83
r9_20 ft6 fc1 31.04
r9_21 fc1 fc2 32.34
r9_22 fc2 fc3 33.64
r9_23 fc3 fc4 34.94
r9_24 fc4 fc5 36.24
r9_25 fc5 fc6 37.54
r9_26 fc6 fc7 38.84
r9_27 fc7 fc8 40.14
r9_28 fc8 fc9 41.44
r9_29 fc9 fc10 42.74
r9_30 fc10 fc11 44.04
r9_31 fc11 fc12 45.34
r9_32 fc12 fc13 46.64
c9_1 ft1 0 2.11f
c9_2 ft2 0 2.21f
c9_3 ft3 0 2.31f
c9_4 ft4 0 2.41f
c9_5 ft5 0 2.51f
c9_6 ft6 0 2.61f
c9_7 fa1 0 1.62f
c9_8 fa2 0 1.82f
c9_9 fa3 0 2.02f
c9_10 fa4 0 2.22f
c9_11 fb1 0 1.93f
c9_12 fb2 0 2.03f
c9_13 fb3 0 2.13f
c9_14 fb4 0 2.23f
c9_15 fb5 0 2.33f
c9_16 fb6 0 2.43f
c9_17 fb7 0 2.53f
c9_18 fb8 0 2.63f
c9_19 fb9 0 2.73f
c9_20 fc1 0 2.34f
c9_21 fc2 0 2.44f
c9_22 fc3 0 2.54f
c9_23 fc4 0 2.64f
c9_24 fc5 0 2.74f
c9_25 fc6 0 2.84f
c9_26 fc7 0 2.94f
c9_27 fc8 0 3.04f
c9_28 fc9 0 3.14f
c9_29 fc10 0 3.24f
c9_30 fc11 0 3.34f
c9_31 fc12 0 3.44f
c9_32 fc13 0 3.54f
* y_nand
r10_1 nd nt1 26.05
r10_2 nt1 nt2 27.65
r10_3 nt2 nt3 29.25
r10_4 nt3 nt4 30.85
r10_5 nt2 na1 33.06
r10_6 na1 na2 34.26
r10_7 na2 na3 35.46
r10_8 na3 na4 36.66
r10_9 na4 na5 37.86
r10_10 nt4 nb1 24.07
r10_11 nb1 nb2 26.27
r10_12 nb2 nb3 28.47
r10_13 nb3 nb4 30.67
r10_14 nb4 nb5 32.87
r10_15 nb5 nb6 35.07
r10_16 nb6 nb7 37.27
r10_17 nb7 nb8 39.47
c10_1 nt1 0 1.85f
c10_2 nt2 0 1.95f
c10_3 nt3 0 2.05f
c10_4 nt4 0 2.15f
c10_5 na1 0 1.46f
c10_6 na2 0 1.66f
c10_7 na3 0 1.86f
c10_8 na4 0 2.06f
c10_9 na5 0 2.26f
c10_10 nb1 0 2.07f
c10_11 nb2 0 2.17f
c10_12 nb3 0 2.27f
c10_13 nb4 0 2.37f
c10_14 nb5 0 2.47f
c10_15 nb6 0 2.57f
c10_16 nb7 0 2.67f
c10_17 nb8 0 2.77f
* y_xor
r11_1 xd xw1 19.09
r11_2 xw1 xw2 19.89
r11_3 xw2 xw3 20.69
r11_4 xw3 xw4 21.49
r11_5 xw4 xw5 22.29
r11_6 xw5 xw6 23.09
r11_7 xw6 xw7 23.89
r11_8 xw7 xw8 24.69
r11_9 xw8 xw9 25.49
r11_10 xw9 xw10 26.29
c11_1 xw1 0 1.39f
c11_2 xw2 0 1.49f
c11_3 xw3 0 1.59f
c11_4 xw4 0 1.69f
c11_5 xw5 0 1.79f
c11_6 xw6 0 1.89f
c11_7 xw7 0 1.99f
c11_8 xw8 0 2.09f
c11_9 xw9 0 2.19f
c11_10 xw10 0 2.29f
c11_11 xw1 mw1 0.35f
c11_12 xw2 mw2 0.38f
c11_13 xw3 mw3 0.41f
c11_14 xw4 mw4 0.44f
c11_15 xw5 mw5 0.47f
c11_16 xw6 mw6 0.5f
c11_17 xw7 mw7 0.53f
c11_18 xw8 mw8 0.56f
c11_19 xw9 mw9 0.59f
c11_20 xw10 mw10 0.62f
* mux_out
r12_1 md mw1 23.01
r12_2 mw1 mw2 23.61
r12_3 mw2 mw3 24.21
r12_4 mw3 mw4 24.81
r12_5 mw4 mw5 25.41
r12_6 mw5 mw6 26.01
r12_7 mw6 mw7 26.61
r12_8 mw7 mw8 27.21
r12_9 mw8 mw9 27.81
r12_10 mw9 mw10 28.41
r12_11 mw10 mw11 29.01
r12_12 mw11 mw12 29.61
c12_1 mw1 0 1.51f
c12_2 mw2 0 1.61f
c12_3 mw3 0 1.71f
c12_4 mw4 0 1.81f
c12_5 mw5 0 1.91f
c12_6 mw6 0 2.01f
c12_7 mw7 0 2.11f
c12_8 mw8 0 2.21f
c12_9 mw9 0 2.31f
c12_10 mw10 0 2.41f
c12_11 mw11 0 2.51f
c12_12 mw12 0 2.61f
* y_aoi
r13_1 od ot1 29.08
r13_2 ot1 ot2 30.78
r13_3 ot2 ot3 32.48
r13_4 ot3 ot4 34.18
r13_5 ot4 ot5 35.88
c13_1 ot1 0 1.78f
c13_2 ot2 0 1.88f
c13_3 ot3 0 1.98f
c13_4 ot4 0 2.08f
c13_5 ot5 0 2.18f
.ends ivory_design
