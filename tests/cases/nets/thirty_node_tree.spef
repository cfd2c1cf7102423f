// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
*SPEF "IEEE 1481-1999"
*DESIGN "thirty_node_tree"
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

*D_NET *1 77.4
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
9 *1:9 1
10 *1:10 1.1
11 *1:11 1.2
12 *1:12 1.3
13 *3:A 1.4
14 *3:A 1.5
15 *1:13 3
16 *1:14 3.1
17 *1:15 3.2
18 *1:16 3.3
19 *1:17 3.4
20 *1:18 3.5
21 *4:A 3.6
22 *4:A 2.5
23 *1:19 2
24 *1:20 2.1
25 *1:21 2.2
26 *1:22 2.3
27 *1:23 2.4
28 *1:24 2.5
29 *1:25 2.6
30 *1:26 2.7
31 *1:27 2.8
32 *5:A 2.9
33 *5:A 1
*RES
1 *2:Y *1:1 15
2 *1:1 *1:2 16
3 *1:2 *1:3 17
4 *1:3 *1:4 18
5 *1:4 *1:5 19
6 *1:5 *1:6 20
7 *1:6 *1:7 21
8 *1:7 *1:8 22
9 *1:3 *1:9 40
10 *1:9 *1:10 41
11 *1:10 *1:11 42
12 *1:11 *1:12 43
13 *1:12 *3:A 44
14 *1:6 *1:13 22
15 *1:13 *1:14 23
16 *1:14 *1:15 24
17 *1:15 *1:16 25
18 *1:16 *1:17 26
19 *1:17 *1:18 27
20 *1:18 *4:A 28
21 *1:8 *1:19 31
22 *1:19 *1:20 32
23 *1:20 *1:21 33
24 *1:21 *1:22 34
25 *1:22 *1:23 35
26 *1:23 *1:24 36
27 *1:24 *1:25 37
28 *1:25 *1:26 38
29 *1:26 *1:27 39
30 *1:27 *5:A 40
*END
