// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
*SPEF "IEEE 1481-1999"
*DESIGN "mesh_8x8_1"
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
*1 mesh
*2 ud
*3 u1
*4 u2
*5 u3

*PORTS
in I
out1 O
out2 O
out3 O

*D_NET *1 70
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1:1 1
2 *1:2 1
3 *1:4 1
4 *1:6 1
5 *1:8 1
6 *1:10 1
7 *1:12 1
8 *1:14 1
9 *1:3 1
10 *1:5 1
11 *1:7 1
12 *1:9 1
13 *1:11 1
14 *1:13 1
15 *1:15 1
16 *1:16 1
17 *1:17 1
18 *1:18 1
19 *1:19 1
20 *1:20 1
21 *1:21 1
22 *1:22 1
23 *1:23 1
24 *1:24 1
25 *1:25 1
26 *1:26 1
27 *1:27 1
28 *1:28 1
29 *1:29 1
30 *1:30 1
31 *1:31 1
32 *1:32 1
33 *1:33 1
34 *1:34 1
35 *1:35 1
36 *1:36 1
37 *1:37 1
38 *1:38 1
39 *1:39 1
40 *4:A 1
41 *1:40 1
42 *1:41 1
43 *1:42 1
44 *1:43 1
45 *1:44 1
46 *1:45 1
47 *1:46 1
48 *1:47 1
49 *1:48 1
50 *1:49 1
51 *1:50 1
52 *1:51 1
53 *1:52 1
54 *1:53 1
55 *1:54 1
56 *1:55 1
57 *1:56 1
58 *1:57 1
59 *5:A 1
60 *1:58 1
61 *1:59 1
62 *1:60 1
63 *1:61 1
64 *3:A 1
65 *3:A 2
66 *4:A 3
67 *5:A 1
*RES
1 *2:Y *1:1 10
2 *1:1 *1:2 10
3 *1:1 *1:3 10
4 *1:2 *1:4 10
5 *1:2 *1:5 10
6 *1:4 *1:6 10
7 *1:4 *1:7 10
8 *1:6 *1:8 10
9 *1:6 *1:9 10
10 *1:8 *1:10 10
11 *1:8 *1:11 10
12 *1:10 *1:12 10
13 *1:10 *1:13 10
14 *1:12 *1:14 10
15 *1:12 *1:15 10
16 *1:14 *1:16 10
17 *1:3 *1:5 10
18 *1:3 *1:17 10
19 *1:5 *1:7 10
20 *1:5 *1:18 10
21 *1:7 *1:9 10
22 *1:7 *1:19 10
23 *1:9 *1:11 10
24 *1:9 *1:20 10
25 *1:11 *1:13 10
26 *1:11 *1:21 10
27 *1:13 *1:15 10
28 *1:13 *1:22 10
29 *1:15 *1:16 10
30 *1:15 *1:23 10
31 *1:16 *1:24 10
32 *1:17 *1:18 10
33 *1:17 *1:25 10
34 *1:18 *1:19 10
35 *1:18 *1:26 10
36 *1:19 *1:20 10
37 *1:19 *1:27 10
38 *1:20 *1:21 10
39 *1:20 *1:28 10
40 *1:21 *1:22 10
41 *1:21 *1:29 10
42 *1:22 *1:23 10
43 *1:22 *1:30 10
44 *1:23 *1:24 10
45 *1:23 *1:31 10
46 *1:24 *1:32 10
47 *1:25 *1:26 10
48 *1:25 *1:33 10
49 *1:26 *1:27 10
50 *1:26 *1:34 10
51 *1:27 *1:28 10
52 *1:27 *1:35 10
53 *1:28 *1:29 10
54 *1:28 *1:36 10
55 *1:29 *1:30 10
56 *1:29 *1:37 10
57 *1:30 *1:31 10
58 *1:30 *1:38 10
59 *1:31 *1:32 10
60 *1:31 *1:39 10
61 *1:32 *4:A 10
62 *1:33 *1:34 10
63 *1:33 *1:40 10
64 *1:34 *1:35 10
65 *1:34 *1:41 10
66 *1:35 *1:36 10
67 *1:35 *1:42 10
68 *1:36 *1:37 10
69 *1:36 *1:43 10
70 *1:37 *1:38 10
71 *1:37 *1:44 10
72 *1:38 *1:39 10
73 *1:38 *1:45 10
74 *1:39 *4:A 10
75 *1:39 *1:46 10
76 *4:A *1:47 10
77 *1:40 *1:41 10
78 *1:40 *1:48 10
79 *1:41 *1:42 10
80 *1:41 *1:49 10
81 *1:42 *1:43 10
82 *1:42 *1:50 10
83 *1:43 *1:44 10
84 *1:43 *1:51 10
85 *1:44 *1:45 10
86 *1:44 *1:52 10
87 *1:45 *1:46 10
88 *1:45 *1:53 10
89 *1:46 *1:47 10
90 *1:46 *1:54 10
91 *1:47 *1:55 10
92 *1:48 *1:49 10
93 *1:48 *1:56 10
94 *1:49 *1:50 10
95 *1:49 *1:57 10
96 *1:50 *1:51 10
97 *1:50 *5:A 10
98 *1:51 *1:52 10
99 *1:51 *1:58 10
100 *1:52 *1:53 10
101 *1:52 *1:59 10
102 *1:53 *1:54 10
103 *1:53 *1:60 10
104 *1:54 *1:55 10
105 *1:54 *1:61 10
106 *1:55 *3:A 10
107 *1:56 *1:57 10
108 *1:57 *5:A 10
109 *5:A *1:58 10
110 *1:58 *1:59 10
111 *1:59 *1:60 10
112 *1:60 *1:61 10
113 *1:61 *3:A 10
*END
