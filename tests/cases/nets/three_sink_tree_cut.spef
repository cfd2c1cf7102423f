// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
*SPEF "IEEE 1481-1999"
*DESIGN "three_sink_tree_cut"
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

*PORTS
in I
out1 O
out2 O
out3 O

*D_NET *1 115.7
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *1:1 2
2 *1:2 2.1
3 *1:3 2.2
4 *1:4 2.3
5 *1:5 2.4
6 *1:6 2.5
7 *1:7 2.6
8 *1:8 2.7
9 *1:9 2.8
10 *1:10 2.9
11 *1:11 1.5
12 *1:12 1.6
13 *1:13 1.7
14 *1:14 1.8
15 *1:15 1.9
16 *3:A 2
17 *3:A 1
18 *1:16 3
19 *1:17 3.1
20 *1:18 3.2
21 *1:19 3.3
22 *1:20 3.4
23 *1:21 3.5
24 *1:22 3.6
25 *1:23 3.7
26 *4:A 3.8
27 *4:A 2
28 *1:24 2.5
29 *1:25 2.6
30 *1:26 2.7
31 *1:27 2.8
32 *1:28 2.9
33 *1:29 3
34 *1:30 3.1
35 *1:31 3.2
36 *1:32 3.3
37 *1:33 3.4
38 *1:34 3.5
39 *1:35 3.6
40 *1:36 3.7
41 *5:A 3.8
42 *5:A 3
*RES
1 *2:Y *1:1 20
2 *1:1 *1:2 21
3 *1:2 *1:3 22
4 *1:3 *1:4 23
5 *1:4 *1:5 24
6 *1:5 *1:6 25
7 *1:6 *1:7 26
8 *1:7 *1:8 27
9 *1:8 *1:9 28
10 *1:9 *1:10 29
11 *1:4 *1:11 35
12 *1:11 *1:12 36
13 *1:12 *1:13 37
14 *1:13 *1:14 38
15 *1:14 *1:15 39
16 *1:15 *3:A 40
17 *1:7 *1:16 25
18 *1:16 *1:17 26
19 *1:17 *1:18 27
20 *1:18 *1:19 28
21 *1:19 *1:20 29
22 *1:20 *1:21 30
23 *1:21 *1:22 31
24 *1:22 *1:23 32
25 *1:23 *4:A 33
26 *1:10 *1:24 30
27 *1:24 *1:25 31
28 *1:25 *1:26 32
29 *1:26 *1:27 33
30 *1:27 *1:28 34
31 *1:28 *1:29 35
32 *1:29 *1:30 36
34 *1:31 *1:32 38
35 *1:32 *1:33 39
36 *1:33 *1:34 40
37 *1:34 *1:35 41
38 *1:35 *1:36 42
39 *1:36 *5:A 43
*END
