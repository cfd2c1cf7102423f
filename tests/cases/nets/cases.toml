# Written by tests/cases/nets/write_cases.py; edit the generator, not this file

[[case]]
name = "three_sink_tree"
class = "tree"
design = "three_sink_tree"
spef = "three_sink_tree.spef"
partition = "three_sink_tree.part"
netlist = "three_sink_tree.cir"
verilog = "three_sink_tree.v"
nets = ["tree"]
nodes = 36
time_scale_ps = 83.4
pins = ["ud:Y", "u1:A", "u2:A", "u3:A"]
train_slews_ps = [8.3, 83]
held_out_slews_ps = [2.5, 25, 250]

[[case.driver]]
pin = "ud:Y"
ohms = 420
train = ["u1:A", "u3:A"]
held_out = ["u2:A"]

[[case]]
name = "thirty_node_tree"
class = "tree"
design = "thirty_node_tree"
spef = "thirty_node_tree.spef"
partition = "thirty_node_tree.part"
netlist = "thirty_node_tree.cir"
verilog = "thirty_node_tree.v"
nets = ["tree"]
nodes = 27
time_scale_ps = 31.4
pins = ["ud:Y", "u1:A", "u2:A", "u3:A"]
train_slews_ps = [3.1, 31]
held_out_slews_ps = [0.94, 9.4, 94]

[[case.driver]]
pin = "ud:Y"
ohms = 230
train = ["u1:A", "u2:A"]
held_out = ["u3:A"]

[[case]]
name = "five_sink_tree"
class = "tree"
design = "five_sink_tree"
spef = "five_sink_tree.spef"
partition = "five_sink_tree.part"
netlist = "five_sink_tree.cir"
verilog = "five_sink_tree.v"
nets = ["tree"]
nodes = 55
time_scale_ps = 98.3
pins = ["ud:Y", "u1:A", "u2:A", "u3:A", "u4:A", "u5:A"]
train_slews_ps = [9.8, 98]
held_out_slews_ps = [2.9, 29, 290]

[[case.driver]]
pin = "ud:Y"
ohms = 340
train = ["u2:A", "u4:A", "u5:A"]
held_out = ["u1:A", "u3:A"]

[[case]]
name = "aggressor_tree"
class = "tree"
design = "aggressor_tree"
spef = "aggressor_tree.spef"
partition = "aggressor_tree.part"
netlist = "aggressor_tree.cir"
verilog = "aggressor_tree.v"
nets = ["victim"]
nodes = 31
time_scale_ps = 57.5
pins = ["ud:Y", "u1:A", "u2:A", "u3:A"]
train_slews_ps = [5.7, 57]
held_out_slews_ps = [1.7, 17, 170]

[[case.driver]]
pin = "ud:Y"
ohms = 360
train = ["u2:A", "u3:A"]
held_out = ["u1:A"]

[[case]]
name = "bus_3"
class = "bus"
design = "bus_3"
spef = "bus_3.spef"
partition = "bus_3.part"
netlist = "bus_3.cir"
verilog = "bus_3.v"
nets = ["bit0", "bit1", "bit2"]
nodes = 51
time_scale_ps = 37.1
pins = ["ud0:Y", "ud1:Y", "ud2:Y", "u0_1:A", "u0_2:A", "u1_1:A", "u2_1:A", "u2_2:A"]
train_slews_ps = [3.7, 37]
held_out_slews_ps = [1.1, 11, 110]

[[case.driver]]
pin = "ud0:Y"
ohms = 310
train = ["u0_1:A"]
held_out = ["u0_2:A"]

[[case.driver]]
pin = "ud1:Y"
ohms = 380
train = []
held_out = ["u1_1:A"]

[[case.driver]]
pin = "ud2:Y"
ohms = 260
train = ["u2_2:A"]
held_out = ["u2_1:A"]

[[case]]
name = "bus_5"
class = "bus"
design = "bus_5"
spef = "bus_5.spef"
partition = "bus_5.part"
netlist = "bus_5.cir"
verilog = "bus_5.v"
nets = ["bit0", "bit1", "bit2", "bit3", "bit4"]
nodes = 88
time_scale_ps = 56.4
pins = ["ud0:Y", "ud1:Y", "ud2:Y", "ud3:Y", "ud4:Y", "u0_1:A", "u0_2:A", "u1_1:A", "u2_1:A", "u2_2:A", "u3_1:A", "u3_2:A", "u4_1:A", "u4_2:A"]
train_slews_ps = [5.6, 56]
held_out_slews_ps = [1.7, 17, 170]

[[case.driver]]
pin = "ud0:Y"
ohms = 290
train = ["u0_1:A"]
held_out = ["u0_2:A"]

[[case.driver]]
pin = "ud1:Y"
ohms = 350
train = []
held_out = ["u1_1:A"]

[[case.driver]]
pin = "ud2:Y"
ohms = 240
train = ["u2_2:A"]
held_out = ["u2_1:A"]

[[case.driver]]
pin = "ud3:Y"
ohms = 400
train = ["u3_1:A"]
held_out = ["u3_2:A"]

[[case.driver]]
pin = "ud4:Y"
ohms = 330
train = []
held_out = ["u4_1:A", "u4_2:A"]

[[case]]
name = "mesh_8x8_1"
class = "mesh"
design = "mesh_8x8_1"
spef = "mesh_8x8_1.spef"
partition = "mesh_8x8_1.part"
netlist = "mesh_8x8_1.cir"
verilog = "mesh_8x8_1.v"
nets = ["mesh"]
nodes = 61
time_scale_ps = 3.79
pins = ["ud:Y", "u1:A", "u2:A", "u3:A"]
train_slews_ps = [0.38, 3.8]
held_out_slews_ps = [0.11, 1.1, 11]

[[case.driver]]
pin = "ud:Y"
ohms = 30
train = ["u1:A", "u3:A"]
held_out = ["u2:A"]

[[case]]
name = "mesh_16x16_1"
class = "mesh"
design = "mesh_16x16_1"
spef = "mesh_16x16_1.spef"
partition = "mesh_16x16_1.part"
netlist = "mesh_16x16_1.cir"
verilog = "mesh_16x16_1.v"
nets = ["mesh"]
nodes = 253
time_scale_ps = 13.9
pins = ["ud:Y", "u1:A", "u2:A", "u3:A"]
train_slews_ps = [1.4, 14]
held_out_slews_ps = [0.42, 4.2, 42]

[[case.driver]]
pin = "ud:Y"
ohms = 25
train = ["u1:A", "u2:A"]
held_out = ["u3:A"]

[[case]]
name = "mesh_32x32_1"
class = "mesh"
design = "mesh_32x32_1"
spef = "mesh_32x32_1.spef"
partition = "mesh_32x32_1.part"
netlist = "mesh_32x32_1.cir"
verilog = "mesh_32x32_1.v"
nets = ["mesh"]
nodes = 1021
time_scale_ps = 62.3
pins = ["ud:Y", "u1:A", "u2:A", "u3:A"]
train_slews_ps = [6.2, 62]
held_out_slews_ps = [1.9, 19, 190]

[[case.driver]]
pin = "ud:Y"
ohms = 28
train = ["u1:A", "u3:A"]
held_out = ["u2:A"]

[[case]]
name = "mesh_32x32_0.1"
class = "mesh"
design = "mesh_32x32_0p1"
spef = "mesh_32x32_0.1.spef"
partition = "mesh_32x32_0.1.part"
netlist = "mesh_32x32_0.1.cir"
verilog = "mesh_32x32_0.1.v"
nets = ["mesh"]
nodes = 1021
time_scale_ps = 469
pins = ["ud:Y", "u1:A", "u2:A", "u3:A"]
train_slews_ps = [47, 470]
held_out_slews_ps = [14, 140, 1400]

[[case.driver]]
pin = "ud:Y"
ohms = 220
train = ["u2:A", "u3:A"]
held_out = ["u1:A"]

[[broken]]
name = "three_sink_tree_cut"
spef = "three_sink_tree_cut.spef"
verilog = "three_sink_tree_cut.v"
design = "three_sink_tree_cut"
net = "tree"
dropped = ["tree:30", "tree:31"]
node = "u3:A"
lost = ["u3:A", "tree:31", "tree:32", "tree:33", "tree:34", "tree:35", "tree:36"]
