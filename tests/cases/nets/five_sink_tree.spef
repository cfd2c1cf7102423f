// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
*SPEF "IEEE 1481-1999"
*DESIGN "five_sink_tree"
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
*1 tree
*2 ud
*3 u1
*4 u2
*5 u3
*6 u4
*7 u5

*PORTS
in I
out1 O
out2 O
out3 O
out4 O
out5 O

*D_NET *1 162.76
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1:1 1.91
2 *1:2 2.01
3 *1:3 2.11
4 *1:4 2.21
5 *1:5 2.31
6 *1:6 2.41
7 *1:7 2.51
8 *1:8 2.61
9 *1:9 2.71
10 *1:10 2.81
11 *1:11 2.91
12 *3:A 3.01
13 *3:A 2.4
14 *1:12 1.22
15 *1:13 1.42
16 *1:14 1.62
17 *1:15 1.82
18 *1:16 2.02
19 *1:17 2.22
20 *1:18 2.42
21 *1:19 2.62
22 *1:20 2.82
23 *1:21 3.02
24 *4:A 3.22
25 *4:A 1.6
26 *1:22 2.63
27 *1:23 2.73
28 *1:24 2.83
29 *1:25 2.93
30 *1:26 3.03
31 *1:27 3.13
32 *1:28 3.23
33 *1:29 3.33
34 *5:A 3.43
35 *5:A 3.1
36 *1:30 1.54
37 *1:31 1.64
38 *1:32 1.74
39 *1:33 1.84
40 *1:34 1.94
41 *1:35 2.04
42 *1:36 2.14
43 *1:37 2.24
44 *1:38 2.34
45 *1:39 2.44
46 *1:40 2.54
47 *1:41 2.64
48 *1:42 2.74
49 *1:43 2.84
50 *6:A 2.94
51 *6:A 1.1
52 *1:44 2.25
53 *1:45 2.35
54 *1:46 2.45
55 *1:47 2.55
56 *1:48 2.65
57 *1:49 2.75
58 *1:50 2.85
59 *1:51 2.95
60 *1:52 3.05
61 *1:53 3.15
62 *1:54 3.25
63 *1:55 3.35
64 *7:A 3.45
65 *7:A 2.7
*RES
1 *2:Y *1:1 18.01
2 *1:1 *1:2 19.31
3 *1:2 *1:3 20.61
4 *1:3 *1:4 21.91
5 *1:4 *1:5 23.21
6 *1:5 *1:6 24.51
7 *1:6 *1:7 25.81
8 *1:7 *1:8 27.11
9 *1:8 *1:9 28.41
10 *1:9 *1:10 29.71
11 *1:10 *1:11 31.01
12 *1:11 *3:A 32.31
13 *1:3 *1:12 27.02
14 *1:12 *1:13 28.52
15 *1:13 *1:14 30.02
16 *1:14 *1:15 31.52
17 *1:15 *1:16 33.02
18 *1:16 *1:17 34.52
19 *1:17 *1:18 36.02
20 *1:18 *1:19 37.52
21 *1:19 *1:20 39.02
22 *1:20 *1:21 40.52
23 *1:21 *4:A 42.02
24 *1:15 *1:22 41.03
25 *1:22 *1:23 43.13
26 *1:23 *1:24 45.23
27 *1:24 *1:25 47.33
28 *1:25 *1:26 49.43
29 *1:26 *1:27 51.53
30 *1:27 *1:28 53.63
31 *1:28 *1:29 55.73
32 *1:29 *5:A 57.83
33 *1:8 *1:30 22.04
34 *1:30 *1:31 23.14
35 *1:31 *1:32 24.24
36 *1:32 *1:33 25.34
37 *1:33 *1:34 26.44
38 *1:34 *1:35 27.54
39 *1:35 *1:36 28.64
40 *1:36 *1:37 29.74
41 *1:37 *1:38 30.84
42 *1:38 *1:39 31.94
43 *1:39 *1:40 33.04
44 *1:40 *1:41 34.14
45 *1:41 *1:42 35.24
46 *1:42 *1:43 36.34
47 *1:43 *6:A 37.44
48 *1:35 *1:44 33.05
49 *1:44 *1:45 33.95
50 *1:45 *1:46 34.85
51 *1:46 *1:47 35.75
52 *1:47 *1:48 36.65
53 *1:48 *1:49 37.55
54 *1:49 *1:50 38.45
55 *1:50 *1:51 39.35
56 *1:51 *1:52 40.25
57 *1:52 *1:53 41.15
58 *1:53 *1:54 42.05
59 *1:54 *1:55 42.95
60 *1:55 *7:A 43.85
*END
