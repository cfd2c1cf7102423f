// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
*SPEF "IEEE 1481-1999"
*DESIGN "bus_3"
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
*6 ud1
*7 u1_1
*8 bit2
*9 u2_1
*10 ud2
*11 u2_2

*PORTS
in0 I
in1 I
in2 I
out0_1 O
out0_2 O
out1_1 O
out2_1 O
out2_2 O

*D_NET *1 44.524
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
14 *3:A 2.41
15 *3:A 1.2
16 *1:14 1.42
17 *1:15 1.62
18 *1:16 1.82
19 *1:17 2.02
20 *4:A 2.22
21 *4:A 3.55
22 *1:1 *5:1 0.301
23 *1:2 *5:2 0.321
24 *1:3 *5:3 0.341
25 *1:4 *5:4 0.361
26 *1:5 *5:5 0.381
27 *1:6 *5:6 0.401
28 *1:7 *5:7 0.421
29 *1:8 *5:8 0.441
30 *1:9 *5:9 0.461
31 *1:10 *5:10 0.481
32 *1:11 *5:11 0.501
33 *1:12 *5:12 0.521
34 *1:13 *5:13 0.541
35 *3:A *5:14 0.561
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
14 *1:13 *3:A 25.11
15 *1:9 *1:14 31.02
16 *1:14 *1:15 32.92
17 *1:15 *1:16 34.82
18 *1:16 *1:17 36.72
19 *1:17 *4:A 38.62
*END

*D_NET *5 58.148
*CONN
*I *6:Y O *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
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
13 *5:13 2.63
14 *5:14 2.73
15 *5:15 2.83
16 *5:16 2.93
17 *5:17 3.03
18 *5:18 3.13
19 *7:A 3.23
20 *7:A 1.7
21 *5:1 *1:1 0.301
22 *5:2 *1:2 0.321
23 *5:3 *1:3 0.341
24 *5:4 *1:4 0.361
25 *5:5 *1:5 0.381
26 *5:6 *1:6 0.401
27 *5:7 *1:7 0.421
28 *5:8 *1:8 0.441
29 *5:9 *1:9 0.461
30 *5:10 *1:10 0.481
31 *5:11 *1:11 0.501
32 *5:12 *1:12 0.521
33 *5:13 *1:13 0.541
34 *5:14 *3:A 0.561
35 *5:1 *8:1 0.402
36 *5:2 *8:2 0.422
37 *5:3 *8:3 0.442
38 *5:4 *8:4 0.462
39 *5:5 *8:5 0.482
40 *5:6 *8:6 0.502
41 *5:7 *8:7 0.522
42 *5:8 *8:8 0.542
43 *5:9 *8:9 0.562
44 *5:10 *8:10 0.582
45 *5:11 *8:11 0.602
46 *5:12 *9:A 0.622
*RES
1 *6:Y *5:1 19.03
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
13 *5:12 *5:13 28.63
14 *5:13 *5:14 29.43
15 *5:14 *5:15 30.23
16 *5:15 *5:16 31.03
17 *5:16 *5:17 31.83
18 *5:17 *5:18 32.63
19 *5:18 *7:A 33.43
*END

*D_NET *8 49.074
*CONN
*I *10:Y O *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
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
12 *9:A 2.84
13 *9:A 2.2
14 *8:12 1.25
15 *8:13 1.45
16 *8:14 1.65
17 *8:15 1.85
18 *8:16 2.05
19 *11:A 2.25
20 *11:A 2.75
21 *8:1 *5:1 0.402
22 *8:2 *5:2 0.422
23 *8:3 *5:3 0.442
24 *8:4 *5:4 0.462
25 *8:5 *5:5 0.482
26 *8:6 *5:6 0.502
27 *8:7 *5:7 0.522
28 *8:8 *5:8 0.542
29 *8:9 *5:9 0.562
30 *8:10 *5:10 0.582
31 *8:11 *5:11 0.602
32 *9:A *5:12 0.622
*RES
1 *10:Y *8:1 22.04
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
12 *8:11 *9:A 31.94
13 *8:4 *8:12 35.05
14 *8:12 *8:13 36.95
15 *8:13 *8:14 38.85
16 *8:14 *8:15 40.75
17 *8:15 *8:16 42.65
18 *8:16 *11:A 44.55
*END
