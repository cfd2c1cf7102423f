// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
*SPEF "IEEE 1481-1999"
*DESIGN "bus_5"
*DATE "0"
*VENDOR "ivory-span"
*PROGRAM "tests/cases/nets/write_cases.py"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 bit0
*2 ud0
*3 u0_1
*4 u0_2
*5 bit1
*6 u1_1
*7 ud1
*8 bit2
*9 ud2
*10 u2_1
*11 u2_2
*12 bit3
*13 u3_1
*14 ud3
*15 u3_2
*16 bit4
*17 ud4
*18 u4_1
*19 u4_2

*PORTS
in0 I
in1 I
in2 I
in3 I
in4 I
out0_1 O
out0_2 O
out1_1 O
out2_1 O
out2_2 O
out3_1 O
out3_2 O
out4_1 O
out4_2 O

*D_NET *1 46.863
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1:1 1.11
2 *1:2 1.21
3 *1:3 1.31
4 *1:4 1.41
5 *1:5 1.51
6 *1:6 1.61
7 *1:7 1.71
8 *1:8 1.81
9 *1:9 1.91
10 *1:10 2.01
11 *1:11 2.11
12 *1:12 2.21
13 *1:13 2.31
14 *1:14 2.41
15 *1:15 2.51
16 *3:A 2.61
17 *3:A 1.2
18 *1:16 1.42
19 *1:17 1.62
20 *1:18 1.82
21 *4:A 2.02
22 *4:A 3.55
23 *1:1 *5:1 0.301
24 *1:2 *5:2 0.321
25 *1:3 *5:3 0.341
26 *1:4 *5:4 0.361
27 *1:5 *5:5 0.381
28 *1:6 *5:6 0.401
29 *1:7 *5:7 0.421
30 *1:8 *5:8 0.441
31 *1:9 *5:9 0.461
32 *1:10 *5:10 0.481
33 *1:11 *5:11 0.501
34 *1:12 *5:12 0.521
35 *1:13 *6:A 0.541
*RES
1 *2:Y *1:1 16.01
2 *1:1 *1:2 16.71
3 *1:2 *1:3 17.41
4 *1:3 *1:4 18.11
5 *1:4 *1:5 18.81
6 *1:5 *1:6 19.51
7 *1:6 *1:7 20.21
8 *1:7 *1:8 20.91
9 *1:8 *1:9 21.61
10 *1:9 *1:10 22.31
11 *1:10 *1:11 23.01
12 *1:11 *1:12 23.71
13 *1:12 *1:13 24.41
14 *1:13 *1:14 25.11
15 *1:14 *1:15 25.81
16 *1:15 *3:A 26.51
17 *1:10 *1:16 31.02
18 *1:16 *1:17 32.92
19 *1:17 *1:18 34.82
20 *1:18 *4:A 36.72
*END

*D_NET *5 40.349
*CONN
*I *7:Y O *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *5:1 1.43
2 *5:2 1.53
3 *5:3 1.63
4 *5:4 1.73
5 *5:5 1.83
6 *5:6 1.93
7 *5:7 2.03
8 *5:8 2.13
9 *5:9 2.23
10 *5:10 2.33
11 *5:11 2.43
12 *5:12 2.53
13 *6:A 2.63
14 *6:A 1.7
15 *5:1 *1:1 0.301
16 *5:2 *1:2 0.321
17 *5:3 *1:3 0.341
18 *5:4 *1:4 0.361
19 *5:5 *1:5 0.381
20 *5:6 *1:6 0.401
21 *5:7 *1:7 0.421
22 *5:8 *1:8 0.441
23 *5:9 *1:9 0.461
24 *5:10 *1:10 0.481
25 *5:11 *1:11 0.501
26 *5:12 *1:12 0.521
27 *6:A *1:13 0.541
28 *5:1 *8:1 0.402
29 *5:2 *8:2 0.422
30 *5:3 *8:3 0.442
31 *5:4 *8:4 0.462
32 *5:5 *8:5 0.482
33 *5:6 *8:6 0.502
34 *5:7 *8:7 0.522
35 *5:8 *8:8 0.542
36 *5:9 *8:9 0.562
37 *5:10 *8:10 0.582
38 *5:11 *8:11 0.602
39 *5:12 *8:12 0.622
40 *6:A *8:13 0.642
*RES
1 *7:Y *5:1 19.03
2 *5:1 *5:2 19.83
3 *5:2 *5:3 20.63
4 *5:3 *5:4 21.43
5 *5:4 *5:5 22.23
6 *5:5 *5:6 23.03
7 *5:6 *5:7 23.83
8 *5:7 *5:8 24.63
9 *5:8 *5:9 25.43
10 *5:9 *5:10 26.23
11 *5:10 *5:11 27.03
12 *5:11 *5:12 27.83
13 *5:12 *6:A 28.63
*END

*D_NET *8 81.142
*CONN
*I *9:Y O *D sky130_fd_sc_hd__inv_1
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *11:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *8:1 1.74
2 *8:2 1.84
3 *8:3 1.94
4 *8:4 2.04
5 *8:5 2.14
6 *8:6 2.24
7 *8:7 2.34
8 *8:8 2.44
9 *8:9 2.54
10 *8:10 2.64
11 *8:11 2.74
12 *8:12 2.84
13 *8:13 2.94
14 *8:14 3.04
15 *8:15 3.14
16 *8:16 3.24
17 *8:17 3.34
18 *8:18 3.44
19 *8:19 3.54
20 *10:A 3.64
21 *10:A 2.2
22 *8:20 1.25
23 *8:21 1.45
24 *8:22 1.65
25 *8:23 1.85
26 *11:A 2.05
27 *11:A 2.75
28 *8:1 *5:1 0.402
29 *8:2 *5:2 0.422
30 *8:3 *5:3 0.442
31 *8:4 *5:4 0.462
32 *8:5 *5:5 0.482
33 *8:6 *5:6 0.502
34 *8:7 *5:7 0.522
35 *8:8 *5:8 0.542
36 *8:9 *5:9 0.562
37 *8:10 *5:10 0.582
38 *8:11 *5:11 0.602
39 *8:12 *5:12 0.622
40 *8:13 *6:A 0.642
41 *8:1 *12:1 0.503
42 *8:2 *12:2 0.523
43 *8:3 *12:3 0.543
44 *8:4 *12:4 0.563
45 *8:5 *12:5 0.583
46 *8:6 *12:6 0.603
47 *8:7 *12:7 0.623
48 *8:8 *12:8 0.643
49 *8:9 *12:9 0.663
50 *8:10 *12:10 0.683
51 *8:11 *12:11 0.703
52 *8:12 *13:A 0.723
*RES
1 *9:Y *8:1 22.04
2 *8:1 *8:2 22.94
3 *8:2 *8:3 23.84
4 *8:3 *8:4 24.74
5 *8:4 *8:5 25.64
6 *8:5 *8:6 26.54
7 *8:6 *8:7 27.44
8 *8:7 *8:8 28.34
9 *8:8 *8:9 29.24
10 *8:9 *8:10 30.14
11 *8:10 *8:11 31.04
12 *8:11 *8:12 31.94
13 *8:12 *8:13 32.84
14 *8:13 *8:14 33.74
15 *8:14 *8:15 34.64
16 *8:15 *8:16 35.54
17 *8:16 *8:17 36.44
18 *8:17 *8:18 37.34
19 *8:18 *8:19 38.24
20 *8:19 *10:A 39.14
21 *8:7 *8:20 35.05
22 *8:20 *8:21 36.95
23 *8:21 *8:22 38.85
24 *8:22 *8:23 40.75
25 *8:23 *11:A 42.65
*END

*D_NET *12 56.404
*CONN
*I *14:Y O *D sky130_fd_sc_hd__inv_1
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *15:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *12:1 2.06
2 *12:2 2.16
3 *12:3 2.26
4 *12:4 2.36
5 *12:5 2.46
6 *12:6 2.56
7 *12:7 2.66
8 *12:8 2.76
9 *12:9 2.86
10 *12:10 2.96
11 *12:11 3.06
12 *13:A 3.16
13 *13:A 2.7
14 *12:12 1.17
15 *12:13 1.37
16 *15:A 1.57
17 *15:A 2.35
18 *12:1 *8:1 0.503
19 *12:2 *8:2 0.523
20 *12:3 *8:3 0.543
21 *12:4 *8:4 0.563
22 *12:5 *8:5 0.583
23 *12:6 *8:6 0.603
24 *12:7 *8:7 0.623
25 *12:8 *8:8 0.643
26 *12:9 *8:9 0.663
27 *12:10 *8:10 0.683
28 *12:11 *8:11 0.703
29 *13:A *8:12 0.723
30 *12:1 *16:1 0.604
31 *12:2 *16:2 0.624
32 *12:3 *16:3 0.644
33 *12:4 *16:4 0.664
34 *12:5 *16:5 0.684
35 *12:6 *16:6 0.704
36 *12:7 *16:7 0.724
37 *12:8 *16:8 0.744
38 *12:9 *16:9 0.764
39 *12:10 *16:10 0.784
40 *12:11 *16:11 0.804
41 *13:A *16:12 0.824
*RES
1 *14:Y *12:1 25.06
2 *12:1 *12:2 26.06
3 *12:2 *12:3 27.06
4 *12:3 *12:4 28.06
5 *12:4 *12:5 29.06
6 *12:5 *12:6 30.06
7 *12:6 *12:7 31.06
8 *12:7 *12:8 32.06
9 *12:8 *12:9 33.06
10 *12:9 *12:10 34.06
11 *12:10 *12:11 35.06
12 *12:11 *13:A 36.06
13 *12:5 *12:12 37.07
14 *12:12 *12:13 38.97
15 *12:13 *15:A 40.87
*END

*D_NET *16 81.398
*CONN
*I *17:Y O *D sky130_fd_sc_hd__inv_1
*I *18:A I *D sky130_fd_sc_hd__inv_1
*I *19:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *16:1 2.38
2 *16:2 2.48
3 *16:3 2.58
4 *16:4 2.68
5 *16:5 2.78
6 *16:6 2.88
7 *16:7 2.98
8 *16:8 3.08
9 *16:9 3.18
10 *16:10 3.28
11 *16:11 3.38
12 *16:12 3.48
13 *16:13 3.58
14 *16:14 3.68
15 *16:15 3.78
16 *16:16 3.88
17 *16:17 3.98
18 *18:A 4.08
19 *18:A 3.2
20 *16:18 1.09
21 *16:19 1.29
22 *16:20 1.49
23 *16:21 1.69
24 *16:22 1.89
25 *19:A 2.09
26 *19:A 1.95
27 *16:1 *12:1 0.604
28 *16:2 *12:2 0.624
29 *16:3 *12:3 0.644
30 *16:4 *12:4 0.664
31 *16:5 *12:5 0.684
32 *16:6 *12:6 0.704
33 *16:7 *12:7 0.724
34 *16:8 *12:8 0.744
35 *16:9 *12:9 0.764
36 *16:10 *12:10 0.784
37 *16:11 *12:11 0.804
38 *16:12 *13:A 0.824
*RES
1 *17:Y *16:1 28.08
2 *16:1 *16:2 29.18
3 *16:2 *16:3 30.28
4 *16:3 *16:4 31.38
5 *16:4 *16:5 32.48
6 *16:5 *16:6 33.58
7 *16:6 *16:7 34.68
8 *16:7 *16:8 35.78
9 *16:8 *16:9 36.88
10 *16:9 *16:10 37.98
11 *16:10 *16:11 39.08
12 *16:11 *16:12 40.18
13 *16:12 *16:13 41.28
14 *16:13 *16:14 42.38
15 *16:14 *16:15 43.48
16 *16:15 *16:16 44.58
17 *16:16 *16:17 45.68
18 *16:17 *18:A 46.78
19 *16:12 *16:18 39.09
20 *16:18 *16:19 40.99
21 *16:19 *16:20 42.89
22 *16:20 *16:21 44.79
23 *16:21 *16:22 46.69
24 *16:22 *19:A 48.59
*END
