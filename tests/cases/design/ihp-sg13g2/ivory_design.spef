// Written by tests/cases/design/write_design.py; edit the generator, not this file
*SPEF "IEEE 1481-1999"
*DESIGN "ivory_design"
*DATE "0"
*VENDOR "ivory-span"
*PROGRAM "tests/cases/design/write_design.py"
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
*1 in
*2 u_buf
*3 nand_b
*4 u_nand3
*5 nand_c
*6 xor_b
*7 u_xor
*8 mux_a1
*9 u_mux
*10 mux_s
*11 g1
*12 glue_sg13g2_nand2_1_Y
*13 g2
*14 glue
*15 u_aoi
*16 fan
*17 y_nand
*18 y_xor
*19 mux_out
*20 y_aoi

*PORTS
in I
nand_b I
nand_c I
xor_b I
mux_a1 I
mux_s I
g1 I
g2 I
y_nand O
y_xor O
y_aoi O

*D_NET *1 4.23
*CONN
*P in I
*I *2:A I *D sg13g2_buf_8
*CAP
1 *1:1 1.21
2 *1:2 1.41
3 *2:A 1.61
*RES
1 in *1:1 41.01
2 *1:1 *1:2 43.31
3 *1:2 *2:A 45.61
*END

*D_NET *3 1.94
*CONN
*P nand_b I
*I *4:B I *D sg13g2_nand3_1
*CAP
1 *3:1 0.92
2 *4:B 1.02
*RES
1 nand_b *3:1 57.02
2 *3:1 *4:B 60.12
*END

*D_NET *5 2.46
*CONN
*P nand_c I
*I *4:C I *D sg13g2_nand3_1
*CAP
1 *5:1 1.13
2 *4:C 1.33
*RES
1 nand_c *5:1 48.03
2 *5:1 *4:C 50.73
*END

*D_NET *6 1.98
*CONN
*P xor_b I
*I *7:B I *D sg13g2_xnor2_1
*CAP
1 *6:1 0.84
2 *7:B 1.14
*RES
1 xor_b *6:1 62.04
2 *6:1 *7:B 63.94
*END

*D_NET *8 2.2
*CONN
*P mux_a1 I
*I *9:A1 I *D sg13g2_mux2_1
*CAP
1 *8:1 1.05
2 *9:A1 1.15
*RES
1 mux_a1 *8:1 53.05
2 *8:1 *9:A1 55.25
*END

*D_NET *10 2.88
*CONN
*P mux_s I
*I *9:S I *D sg13g2_mux2_1
*CAP
1 *10:1 0.76
2 *10:2 0.96
3 *9:S 1.16
*RES
1 mux_s *10:1 44.06
2 *10:1 *10:2 45.66
3 *10:2 *9:S 47.26
*END

*D_NET *11 2.84
*CONN
*P g1 I
*I *12:A I *D sg13g2_nand2_1
*CAP
1 *11:1 1.37
2 *12:A 1.47
*RES
1 g1 *11:1 66.07
2 *11:1 *12:A 68.97
*END

*D_NET *13 3.16
*CONN
*P g2 I
*I *12:B I *D sg13g2_nand2_1
*CAP
1 *13:1 1.48
2 *12:B 1.68
*RES
1 g2 *13:1 39.08
2 *13:1 *12:B 42.38
*END

*D_NET *14 5.37
*CONN
*I *12:Y O *D sg13g2_nand2_1
*I *15:A2 I *D sg13g2_a21oi_1
*CAP
1 *14:1 1.69
2 *14:2 1.79
3 *15:A2 1.89
*RES
1 *12:Y *14:1 34.09
2 *14:1 *14:2 36.19
3 *14:2 *15:A2 38.29
*END

*D_NET *16 81.03
*CONN
*I *2:X O *D sg13g2_buf_8
*I *4:A I *D sg13g2_nand3_1
*I *7:A I *D sg13g2_xnor2_1
*I *9:A0 I *D sg13g2_mux2_1
*CAP
1 *16:1 2.11
2 *16:2 2.21
3 *16:3 2.31
4 *16:4 2.41
5 *16:5 2.51
6 *16:6 2.61
7 *16:7 1.62
8 *16:8 1.82
9 *16:9 2.02
10 *4:A 2.22
11 *16:10 1.93
12 *16:11 2.03
13 *16:12 2.13
14 *16:13 2.23
15 *16:14 2.33
16 *16:15 2.43
17 *16:16 2.53
18 *16:17 2.63
19 *7:A 2.73
20 *16:18 2.34
21 *16:19 2.44
22 *16:20 2.54
23 *16:21 2.64
24 *16:22 2.74
25 *16:23 2.84
26 *16:24 2.94
27 *16:25 3.04
28 *16:26 3.14
29 *16:27 3.24
30 *16:28 3.34
31 *16:29 3.44
32 *9:A0 3.54
*RES
1 *2:X *16:1 22.01
2 *16:1 *16:2 23.41
3 *16:2 *16:3 24.81
4 *16:3 *16:4 26.21
5 *16:4 *16:5 27.61
6 *16:5 *16:6 29.01
7 *16:2 *16:7 35.02
8 *16:7 *16:8 36.82
9 *16:8 *16:9 38.62
10 *16:9 *4:A 40.42
11 *16:4 *16:10 27.03
12 *16:10 *16:11 28.13
13 *16:11 *16:12 29.23
14 *16:12 *16:13 30.33
15 *16:13 *16:14 31.43
16 *16:14 *16:15 32.53
17 *16:15 *16:16 33.63
18 *16:16 *16:17 34.73
19 *16:17 *7:A 35.83
20 *16:6 *16:18 31.04
21 *16:18 *16:19 32.34
22 *16:19 *16:20 33.64
23 *16:20 *16:21 34.94
24 *16:21 *16:22 36.24
25 *16:22 *16:23 37.54
26 *16:23 *16:24 38.84
27 *16:24 *16:25 40.14
28 *16:25 *16:26 41.44
29 *16:26 *16:27 42.74
30 *16:27 *16:28 44.04
31 *16:28 *16:29 45.34
32 *16:29 *9:A0 46.64
*END

*D_NET *17 36.66
*CONN
*I *4:Y O *D sg13g2_nand3_1
*I *15:A1 I *D sg13g2_a21oi_1
*P y_nand O
*CAP
1 *17:1 1.85
2 *17:2 1.95
3 *17:3 2.05
4 *17:4 2.15
5 *17:5 1.46
6 *17:6 1.66
7 *17:7 1.86
8 *17:8 2.06
9 *15:A1 2.26
10 *17:9 2.07
11 *17:10 2.17
12 *17:11 2.27
13 *17:12 2.37
14 *17:13 2.47
15 *17:14 2.57
16 *17:15 2.67
17 y_nand 2.77
*RES
1 *4:Y *17:1 26.05
2 *17:1 *17:2 27.65
3 *17:2 *17:3 29.25
4 *17:3 *17:4 30.85
5 *17:2 *17:5 33.06
6 *17:5 *17:6 34.26
7 *17:6 *17:7 35.46
8 *17:7 *17:8 36.66
9 *17:8 *15:A1 37.86
10 *17:4 *17:9 24.07
11 *17:9 *17:10 26.27
12 *17:10 *17:11 28.47
13 *17:11 *17:12 30.67
14 *17:12 *17:13 32.87
15 *17:13 *17:14 35.07
16 *17:14 *17:15 37.27
17 *17:15 y_nand 39.47
*END

*D_NET *18 23.25
*CONN
*I *7:Y O *D sg13g2_xnor2_1
*P y_xor O
*CAP
1 *18:1 1.39
2 *18:2 1.49
3 *18:3 1.59
4 *18:4 1.69
5 *18:5 1.79
6 *18:6 1.89
7 *18:7 1.99
8 *18:8 2.09
9 *18:9 2.19
10 y_xor 2.29
11 *18:1 *19:1 0.35
12 *18:2 *19:2 0.38
13 *18:3 *19:3 0.41
14 *18:4 *19:4 0.44
15 *18:5 *19:5 0.47
16 *18:6 *19:6 0.5
17 *18:7 *19:7 0.53
18 *18:8 *19:8 0.56
19 *18:9 *19:9 0.59
20 y_xor *19:10 0.62
*RES
1 *7:Y *18:1 19.09
2 *18:1 *18:2 19.89
3 *18:2 *18:3 20.69
4 *18:3 *18:4 21.49
5 *18:4 *18:5 22.29
6 *18:5 *18:6 23.09
7 *18:6 *18:7 23.89
8 *18:7 *18:8 24.69
9 *18:8 *18:9 25.49
10 *18:9 y_xor 26.29
*END

*D_NET *19 29.57
*CONN
*I *9:X O *D sg13g2_mux2_1
*I *15:B1 I *D sg13g2_a21oi_1
*CAP
1 *19:1 1.51
2 *19:2 1.61
3 *19:3 1.71
4 *19:4 1.81
5 *19:5 1.91
6 *19:6 2.01
7 *19:7 2.11
8 *19:8 2.21
9 *19:9 2.31
10 *19:10 2.41
11 *19:11 2.51
12 *15:B1 2.61
13 *19:1 *18:1 0.35
14 *19:2 *18:2 0.38
15 *19:3 *18:3 0.41
16 *19:4 *18:4 0.44
17 *19:5 *18:5 0.47
18 *19:6 *18:6 0.5
19 *19:7 *18:7 0.53
20 *19:8 *18:8 0.56
21 *19:9 *18:9 0.59
22 *19:10 y_xor 0.62
*RES
1 *9:X *19:1 23.01
2 *19:1 *19:2 23.61
3 *19:2 *19:3 24.21
4 *19:3 *19:4 24.81
5 *19:4 *19:5 25.41
6 *19:5 *19:6 26.01
7 *19:6 *19:7 26.61
8 *19:7 *19:8 27.21
9 *19:8 *19:9 27.81
10 *19:9 *19:10 28.41
11 *19:10 *19:11 29.01
12 *19:11 *15:B1 29.61
*END

*D_NET *20 9.9
*CONN
*I *15:Y O *D sg13g2_a21oi_1
*P y_aoi O
*CAP
1 *20:1 1.78
2 *20:2 1.88
3 *20:3 1.98
4 *20:4 2.08
5 y_aoi 2.18
*RES
1 *15:Y *20:1 29.08
2 *20:1 *20:2 30.78
3 *20:2 *20:3 32.48
4 *20:3 *20:4 34.18
5 *20:4 y_aoi 35.88
*END
