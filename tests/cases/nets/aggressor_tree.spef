// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
*SPEF "IEEE 1481-1999"
*DESIGN "aggressor_tree"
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
*1 victim
*2 ud
*3 u1
*4 u2
*5 u3
*6 aggressor
*7 ua1

*PORTS
in I
ina I
out1 O
out2 O
out3 O
outa1 O

*D_NET *1 97.106
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1:1 2.11
2 *1:2 2.21
3 *1:3 2.31
4 *1:4 2.41
5 *1:5 2.51
6 *1:6 2.61
7 *1:7 2.71
8 *1:8 2.81
9 *1:9 2.91
10 *1:10 1.32
11 *1:11 1.52
12 *1:12 1.72
13 *1:13 1.92
14 *1:14 2.12
15 *1:15 2.32
16 *3:A 2.52
17 *3:A 2.2
18 *1:16 1.73
19 *1:17 1.83
20 *1:18 1.93
21 *1:19 2.03
22 *1:20 2.13
23 *1:21 2.23
24 *1:22 2.33
25 *1:23 2.43
26 *1:24 2.53
27 *4:A 2.63
28 *4:A 1.4
29 *1:25 2.44
30 *1:26 2.54
31 *1:27 2.64
32 *1:28 2.74
33 *1:29 2.84
34 *1:30 2.94
35 *1:31 3.04
36 *5:A 3.14
37 *5:A 3.3
38 *1:5 *6:3 0.453
39 *1:6 *6:4 0.523
40 *1:7 *6:5 0.593
41 *1:8 *6:6 0.663
42 *1:9 *6:7 0.733
43 *1:25 *6:8 0.803
44 *1:26 *6:9 0.873
45 *1:27 *6:10 0.943
46 *1:28 *6:11 1.013
47 *1:29 *6:12 1.083
48 *1:30 *6:13 1.153
49 *1:31 *7:A 1.223
*RES
1 *2:Y *1:1 24.01
2 *1:1 *1:2 25.21
3 *1:2 *1:3 26.41
4 *1:3 *1:4 27.61
5 *1:4 *1:5 28.81
6 *1:5 *1:6 30.01
7 *1:6 *1:7 31.21
8 *1:7 *1:8 32.41
9 *1:8 *1:9 33.61
10 *1:3 *1:10 37.02
11 *1:10 *1:11 38.72
12 *1:11 *1:12 40.42
13 *1:12 *1:13 42.12
14 *1:13 *1:14 43.82
15 *1:14 *1:15 45.52
16 *1:15 *3:A 47.22
17 *1:6 *1:16 21.03
18 *1:16 *1:17 23.33
19 *1:17 *1:18 25.63
20 *1:18 *1:19 27.93
21 *1:19 *1:20 30.23
22 *1:20 *1:21 32.53
23 *1:21 *1:22 34.83
24 *1:22 *1:23 37.13
25 *1:23 *1:24 39.43
26 *1:24 *4:A 41.73
27 *1:9 *1:25 29.04
28 *1:25 *1:26 30.44
29 *1:26 *1:27 31.84
30 *1:27 *1:28 33.24
31 *1:28 *1:29 34.64
32 *1:29 *1:30 36.04
33 *1:30 *1:31 37.44
34 *1:31 *5:A 38.84
*END
