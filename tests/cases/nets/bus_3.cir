* bus_3: the full RC nets, written by tests/cases/nets/write_cases.py from the same segment list as its SPEF
.subckt bus_3 drv0 drv1 drv2 w0_14 v0_5 w1_19 w2_12 v2_6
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
r0_15 w0_9 v0_1 31.02
r0_16 v0_1 v0_2 32.92
r0_17 v0_2 v0_3 34.82
r0_18 v0_3 v0_4 36.72
r0_19 v0_4 v0_5 38.62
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
c0_15 w0_14 0 1.2f
c0_16 v0_1 0 1.42f
c0_17 v0_2 0 1.62f
c0_18 v0_3 0 1.82f
c0_19 v0_4 0 2.02f
c0_20 v0_5 0 2.22f
c0_21 v0_5 0 3.55f
c0_22 w0_1 w1_1 0.301f
c0_23 w0_2 w1_2 0.321f
c0_24 w0_3 w1_3 0.341f
c0_25 w0_4 w1_4 0.361f
c0_26 w0_5 w1_5 0.381f
c0_27 w0_6 w1_6 0.401f
c0_28 w0_7 w1_7 0.421f
c0_29 w0_8 w1_8 0.441f
c0_30 w0_9 w1_9 0.461f
c0_31 w0_10 w1_10 0.481f
c0_32 w0_11 w1_11 0.501f
c0_33 w0_12 w1_12 0.521f
c0_34 w0_13 w1_13 0.541f
c0_35 w0_14 w1_14 0.561f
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
r1_14 w1_13 w1_14 29.43
r1_15 w1_14 w1_15 30.23
r1_16 w1_15 w1_16 31.03
r1_17 w1_16 w1_17 31.83
r1_18 w1_17 w1_18 32.63
r1_19 w1_18 w1_19 33.43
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
c1_14 w1_14 0 2.73f
c1_15 w1_15 0 2.83f
c1_16 w1_16 0 2.93f
c1_17 w1_17 0 3.03f
c1_18 w1_18 0 3.13f
c1_19 w1_19 0 3.23f
c1_20 w1_19 0 1.7f
c1_35 w1_1 w2_1 0.402f
c1_36 w1_2 w2_2 0.422f
c1_37 w1_3 w2_3 0.442f
c1_38 w1_4 w2_4 0.462f
c1_39 w1_5 w2_5 0.482f
c1_40 w1_6 w2_6 0.502f
c1_41 w1_7 w2_7 0.522f
c1_42 w1_8 w2_8 0.542f
c1_43 w1_9 w2_9 0.562f
c1_44 w1_10 w2_10 0.582f
c1_45 w1_11 w2_11 0.602f
c1_46 w1_12 w2_12 0.622f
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
r2_13 w2_4 v2_1 35.05
r2_14 v2_1 v2_2 36.95
r2_15 v2_2 v2_3 38.85
r2_16 v2_3 v2_4 40.75
r2_17 v2_4 v2_5 42.65
r2_18 v2_5 v2_6 44.55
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
c2_13 w2_12 0 2.2f
c2_14 v2_1 0 1.25f
c2_15 v2_2 0 1.45f
c2_16 v2_3 0 1.65f
c2_17 v2_4 0 1.85f
c2_18 v2_5 0 2.05f
c2_19 v2_6 0 2.25f
c2_20 v2_6 0 2.75f
.ends bus_3
