# Written by tests/cases/design/write_design.py; edit the generator, not this file

top = "ivory_design"
verilog = "KIT/ivory_design.v"
spef = "KIT/ivory_design.spef"
partition = "KIT/ivory_design.part"
netlist = "KIT/ivory_design.cir"
input_transitions_ps = [30, 250]

[constants]
nand_b = 1
nand_c = 1
xor_b = 0
mux_s = 0
mux_a1 = 0
g1 = 1
g2 = 1

# The design pin on each port of the netlist's subcircuit
[netlist_ports]
"sky130hd" = ["in", "nand_b", "nand_c", "xor_b", "mux_a1", "mux_s", "g1", "g2", "glue_sky130_fd_sc_hd__nand2_1_Y:Y", "u_buf:X", "u_nand3:Y", "u_xor:X", "u_mux:Y", "u_aoi:Y", "u_buf:A", "u_nand3:B", "u_nand3:C", "u_xor:B", "u_mux:A1", "u_mux:S", "glue_sky130_fd_sc_hd__nand2_1_Y:A", "glue_sky130_fd_sc_hd__nand2_1_Y:B", "u_aoi:A2", "u_nand3:A", "u_xor:A", "u_mux:A0", "u_aoi:A1", "y_nand", "y_xor", "u_aoi:B1", "y_aoi"]
"ihp-sg13g2" = ["in", "nand_b", "nand_c", "xor_b", "mux_a1", "mux_s", "g1", "g2", "glue_sg13g2_nand2_1_Y:Y", "u_buf:X", "u_nand3:Y", "u_xor:Y", "u_mux:X", "u_aoi:Y", "u_buf:A", "u_nand3:B", "u_nand3:C", "u_xor:B", "u_mux:A1", "u_mux:S", "glue_sg13g2_nand2_1_Y:A", "glue_sg13g2_nand2_1_Y:B", "u_aoi:A2", "u_nand3:A", "u_xor:A", "u_mux:A0", "u_aoi:A1", "y_nand", "y_xor", "u_aoi:B1", "y_aoi"]

[[path]]
from = "in"
through = ["u_buf", "u_nand3"]
to = "y_nand"

[[path]]
from = "in"
through = ["u_buf", "u_xor"]
to = "y_xor"

[[path]]
from = "in"
through = ["u_buf", "u_mux", "u_aoi"]
to = "y_aoi"
