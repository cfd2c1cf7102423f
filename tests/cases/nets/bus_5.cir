* bus_5: the full RC nets, written by tests/cases/nets/write_cases.py from the same segment list as its SPEF
.subckt bus_5 drv0 drv1 drv2 drv3 drv4 w0_16 v0_4 w1_13 w2_20 v2_5 w3_12 v3_3 w4_18 v4_6
* bit0
r0_1 drv0 w0_1 16.01
r0_2 w0_1 w0_2 16.71
r0_3 w0_2 w0_3 17.41
r0_4 w0_3 w0_4 18.11
r0_5 w0_4 w0_5 18.81
r0_6 w0_5 w0_6 19.51
r0_7 w0_6 w0_7 20.21
r0_8 w0_7 w0_8 20.91
r0_9 w0_8 w0_9 21.61
r0_10 w0_9 w0_10 22.31
r0_11 w0_10 w0_11 23.01
r0_12 w0_11 w0_12 23.71
r0_13 w0_12 w0_13 24.41
r0_14 w0_13 w0_14 25.11
r0_15 w0_14 w0_15 25.81
r0_16 w0_15 w0_16 26.51
r0_17 w0_10 v0_1 31.02
r0_18 v0_1 v0_2 32.92
r0_19 v0_2 v0_3 34.82
r0_20 v0_3 v0_4 36.72
c0_1 w0_1 0 1.11f
c0_2 w0_2 0 1.21f
c0_3 w0_3 0 1.31f
c0_4 w0_4 0 1.41f
c0_5 w0_5 0 1.51f
c0_6 w0_6 0 1.61f
c0_7 w0_7 0 1.71f
c0_8 w0_8 0 1.81f
c0_9 w0_9 0 1.91f
c0_10 w0_10 0 2.01f
c0_11 w0_11 0 2.11f
c0_12 w0_12 0 2.21f
c0_13 w0_13 0 2.31f
c0_14 w0_14 0 2.41f
c0_15 w0_15 0 2.51f
c0_16 w0_16 0 2.61f
c0_17 w0_16 0 1.2f
c0_18 v0_1 0 1.42f
c0_19 v0_2 0 1.62f
c0_20 v0_3 0 1.82f
c0_21 v0_4 0 2.02f
c0_22 v0_4 0 3.55f
c0_23 w0_1 w1_1 0.301f
c0_24 w0_2 w1_2 0.321f
c0_25 w0_3 w1_3 0.341f
c0_26 w0_4 w1_4 0.361f
c0_27 w0_5 w1_5 0.381f
c0_28 w0_6 w1_6 0.401f
c0_29 w0_7 w1_7 0.421f
c0_30 w0_8 w1_8 0.441f
c0_31 w0_9 w1_9 0.461f
c0_32 w0_10 w1_10 0.481f
c0_33 w0_11 w1_11 0.501f
c0_34 w0_12 w1_12 0.521f
c0_35 w0_13 w1_13 0.541f
* bit1
r1_1 drv1 w1_1 19.03
r1_2 w1_1 w1_2 19.83
r1_3 w1_2 w1_3 20.63
r1_4 w1_3 w1_4 21.43
r1_5 w1_4 w1_5 22.23
r1_6 w1_5 w1_6 23.03
r1_7 w1_6 w1_7 23.83
r1_8 w1_7 w1_8 24.63
r1_9 w1_8 w1_9 25.43
r1_10 w1_9 w1_10 26.23
r1_11 w1_10 w1_11 27.03
r1_12 w1_11 w1_12 27.83
r1_13 w1_12 w1_13 28.63
c1_1 w1_1 0 1.43f
c1_2 w1_2 0 1.53f
c1_3 w1_3 0 1.63f
c1_4 w1_4 0 1.73f
c1_5 w1_5 0 1.83f
c1_6 w1_6 0 1.93f
c1_7 w1_7 0 2.03f
c1_8 w1_8 0 2.13f
c1_9 w1_9 0 2.23f
c1_10 w1_10 0 2.33f
c1_11 w1_11 0 2.43f
c1_12 w1_12 0 2.53f
c1_13 w1_13 0 2.63f
c1_14 w1_13 0 1.7f
c1_28 w1_1 w2_1 0.402f
c1_29 w1_2 w2_2 0.422f
c1_30 w1_3 w2_3 0.442f
c1_31 w1_4 w2_4 0.462f
c1_32 w1_5 w2_5 0.482f
c1_33 w1_6 w2_6 0.502f
c1_34 w1_7 w2_7 0.522f
c1_35 w1_8 w2_8 0.542f
c1_36 w1_9 w2_9 0.562f
c1_37 w1_10 w2_10 0.582f
c1_38 w1_11 w2_11 0.602f
c1_39 w1_12 w2_12 0.622f
c1_40 w1_13 w2_13 0.642f
* bit2
r2_1 drv2 w2_1 22.04
r2_2 w2_1 w2_2 22.94
r2_3 w2_2 w2_3 23.84
r2_4 w2_3 w2_4 24.74
r2_5 w2_4 w2_5 25.64
r2_6 w2_5 w2_6 26.54
r2_7 w2_6 w2_7 27.44
r2_8 w2_7 w2_8 28.34
r2_9 w2_8 w2_9 29.24
r2_10 w2_9 w2_10 30.14
r2_11 w2_10 w2_11 31.04
r2_12 w2_11 w2_12 31.94
r2_13 w2_12 w2_13 32.84
r2_14 w2_13 w2_14 33.74
r2_15 w2_14 w2_15 34.64
r2_16 w2_15 w2_16 35.54
r2_17 w2_16 w2_17 36.44
r2_18 w2_17 w2_18 37.34
r2_19 w2_18 w2_19 38.24
r2_20 w2_19 w2_20 39.14
r2_21 w2_7 v2_1 35.05
r2_22 v2_1 v2_2 36.95
r2_23 v2_2 v2_3 38.85
r2_24 v2_3 v2_4 40.75
r2_25 v2_4 v2_5 42.65
c2_1 w2_1 0 1.74f
c2_2 w2_2 0 1.84f
c2_3 w2_3 0 1.94f
c2_4 w2_4 0 2.04f
c2_5 w2_5 0 2.14f
c2_6 w2_6 0 2.24f
c2_7 w2_7 0 2.34f
c2_8 w2_8 0 2.44f
c2_9 w2_9 0 2.54f
c2_10 w2_10 0 2.64f
c2_11 w2_11 0 2.74f
c2_12 w2_12 0 2.84f
c2_13 w2_13 0 2.94f
c2_14 w2_14 0 3.04f
c2_15 w2_15 0 3.14f
c2_16 w2_16 0 3.24f
c2_17 w2_17 0 3.34f
c2_18 w2_18 0 3.44f
c2_19 w2_19 0 3.54f
c2_20 w2_20 0 3.64f
c2_21 w2_20 0 2.2f
c2_22 v2_1 0 1.25f
c2_23 v2_2 0 1.45f
c2_24 v2_3 0 1.65f
c2_25 v2_4 0 1.85f
c2_26 v2_5 0 2.05f
c2_27 v2_5 0 2.75f
c2_41 w2_1 w3_1 0.503f
c2_42 w2_2 w3_2 0.523f
c2_43 w2_3 w3_3 0.543f
c2_44 w2_4 w3_4 0.563f
c2_45 w2_5 w3_5 0.583f
c2_46 w2_6 w3_6 0.603f
c2_47 w2_7 w3_7 0.623f
c2_48 w2_8 w3_8 0.643f
c2_49 w2_9 w3_9 0.663f
c2_50 w2_10 w3_10 0.683f
c2_51 w2_11 w3_11 0.703f
c2_52 w2_12 w3_12 0.723f
* bit3
r3_1 drv3 w3_1 25.06
r3_2 w3_1 w3_2 26.06
r3_3 w3_2 w3_3 27.06
r3_4 w3_3 w3_4 28.06
r3_5 w3_4 w3_5 29.06
r3_6 w3_5 w3_6 30.06
r3_7 w3_6 w3_7 31.06
r3_8 w3_7 w3_8 32.06
r3_9 w3_8 w3_9 33.06
r3_10 w3_9 w3_10 34.06
r3_11 w3_10 w3_11 35.06
r3_12 w3_11 w3_12 36.06
r3_13 w3_5 v3_1 37.07
r3_14 v3_1 v3_2 38.97
r3_15 v3_2 v3_3 40.87
c3_1 w3_1 0 2.06f
c3_2 w3_2 0 2.16f
c3_3 w3_3 0 2.26f
c3_4 w3_4 0 2.36f
c3_5 w3_5 0 2.46f
c3_6 w3_6 0 2.56f
c3_7 w3_7 0 2.66f
c3_8 w3_8 0 2.76f
c3_9 w3_9 0 2.86f
c3_10 w3_10 0 2.96f
c3_11 w3_11 0 3.06f
c3_12 w3_12 0 3.16f
c3_13 w3_12 0 2.7f
c3_14 v3_1 0 1.17f
c3_15 v3_2 0 1.37f
c3_16 v3_3 0 1.57f
c3_17 v3_3 0 2.35f
c3_30 w3_1 w4_1 0.604f
c3_31 w3_2 w4_2 0.624f
c3_32 w3_3 w4_3 0.644f
c3_33 w3_4 w4_4 0.664f
c3_34 w3_5 w4_5 0.684f
c3_35 w3_6 w4_6 0.704f
c3_36 w3_7 w4_7 0.724f
c3_37 w3_8 w4_8 0.744f
c3_38 w3_9 w4_9 0.764f
c3_39 w3_10 w4_10 0.784f
c3_40 w3_11 w4_11 0.804f
c3_41 w3_12 w4_12 0.824f
* bit4
r4_1 drv4 w4_1 28.08
r4_2 w4_1 w4_2 29.18
r4_3 w4_2 w4_3 30.28
r4_4 w4_3 w4_4 31.38
r4_5 w4_4 w4_5 32.48
r4_6 w4_5 w4_6 33.58
r4_7 w4_6 w4_7 34.68
r4_8 w4_7 w4_8 35.78
r4_9 w4_8 w4_9 36.88
r4_10 w4_9 w4_10 37.98
r4_11 w4_10 w4_11 39.08
r4_12 w4_11 w4_12 40.18
r4_13 w4_12 w4_13 41.28
r4_14 w4_13 w4_14 42.38
r4_15 w4_14 w4_15 43.48
r4_16 w4_15 w4_16 44.58
r4_17 w4_16 w4_17 45.68
r4_18 w4_17 w4_18 46.78
r4_19 w4_12 v4_1 39.09
r4_20 v4_1 v4_2 40.99
r4_21 v4_2 v4_3 42.89
r4_22 v4_3 v4_4 44.79
r4_23 v4_4 v4_5 46.69
r4_24 v4_5 v4_6 48.59
c4_1 w4_1 0 2.38f
c4_2 w4_2 0 2.48f
c4_3 w4_3 0 2.58f
c4_4 w4_4 0 2.68f
c4_5 w4_5 0 2.78f
c4_6 w4_6 0 2.88f
c4_7 w4_7 0 2.98f
c4_8 w4_8 0 3.08f
c4_9 w4_9 0 3.18f
c4_10 w4_10 0 3.28f
c4_11 w4_11 0 3.38f
c4_12 w4_12 0 3.48f
c4_13 w4_13 0 3.58f
c4_14 w4_14 0 3.68f
c4_15 w4_15 0 3.78f
c4_16 w4_16 0 3.88f
c4_17 w4_17 0 3.98f
c4_18 w4_18 0 4.08f
c4_19 w4_18 0 3.2f
c4_20 v4_1 0 1.09f
c4_21 v4_2 0 1.29f
c4_22 v4_3 0 1.49f
c4_23 v4_4 0 1.69f
c4_24 v4_5 0 1.89f
c4_25 v4_6 0 2.09f
c4_26 v4_6 0 1.95f
.ends bus_5
