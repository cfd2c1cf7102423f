# Wire timing of the test nets

Written by `python -m ivory_span nets` (`make nets`) at commit 8c74f08, from the cases of
`tests/cases/nets/cases.toml`. Each case is reduced from its SPEF and partition, and the
reference is ngspice on the case's own netlist of the full RC net, driven by the same ramp
through the same driver resistance, with every other driver of a bus held at 0 V.

Each class's order is the smallest of 1 to 8 whose closed-form sink delays and slews lie within 2.5% or 1 ps of the full net at every training
point. The held-out points (the held-out sinks at every slew, and every sink at the held-out
slews) are judged afterwards at 5% or 2 ps, by the closed form and by the ngspice playback
of the same model as modal sections. Figures are the worst share of the bound, 1 at the bound.
The last column compares the closed form with its own playback at every point, as a share of
2.5% or 1 ps.

| class | cases | order | orders used | training worst | held-out closed form | held-out playback | closed form against playback | verdict |
|---|---|---|---|---|---|---|---|---|
| tree | three_sink_tree, thirty_node_tree, five_sink_tree, aggressor_tree | 3 | 3 | 0.56 (three_sink_tree ud:Y->u1:A at 8.3 ps delay, -1.58%, -0.562 ps) | 0.54 (five_sink_tree ud:Y->u3:A at 2.9 ps delay, +2.71%, +1.4 ps) | 0.54 (five_sink_tree ud:Y->u3:A at 2.9 ps delay, +2.71%, +1.4 ps) | 0.00 (three_sink_tree ud:Y->u1:A at 8.3 ps slew, +0.00%, +0.000981 ps) | met |
| bus | bus_3, bus_5 | 8 | 8 | 0.88 (bus_5 ud0:Y->u0_1:A at 5.6 ps slew, -3.07%, -0.882 ps) | 0.53 (bus_5 ud1:Y->u1_1:A at 1.7 ps slew, -3.97%, -1.07 ps) | 0.53 (bus_5 ud1:Y->u1_1:A at 1.7 ps slew, -3.97%, -1.07 ps) | 0.00 (bus_5 ud0:Y->u0_2:A at 1.7 ps slew, +0.00%, +0.000957 ps) | met |
| mesh | mesh_8x8_1, mesh_16x16_1, mesh_32x32_1, mesh_32x32_0.1 | 2 | 2 | 0.40 (mesh_32x32_0.1 ud:Y->u2:A at 47 ps slew, +1.00%, +6.21 ps) | 0.31 (mesh_32x32_0.1 ud:Y->u1:A at 140 ps slew, +1.54%, +9.58 ps) | 0.31 (mesh_32x32_0.1 ud:Y->u1:A at 140 ps slew, +1.54%, +9.57 ps) | 0.00 (mesh_32x32_0.1 ud:Y->u2:A at 1400 ps delay, -0.00%, -0.00405 ps) | met |
| tree@15 | three_sink_tree, thirty_node_tree, five_sink_tree, aggressor_tree | 15 requested | 11 to 13 | not chosen | 0.00 (thirty_node_tree ud:Y->u1:A at 0.94 ps slew, -0.00%, -0.000679 ps) | 0.00 (aggressor_tree ud:Y->u2:A at 170 ps delay, -0.00%, -0.001 ps) | 0.00 (thirty_node_tree ud:Y->u1:A at 94 ps delay, -0.00%, -0.000565 ps) | met |

## Class tree at the requested order 15

This class is reduced again on Fraction coefficients, because float64 loses the high powers that high orders need. Each sink uses the highest stable order at or below the request, one below its first non-positive continued-fraction coefficient.

| sink | first non-positive coefficient |
|---|---|
| three_sink_tree ud:Y->u1:A | c12 |
| three_sink_tree ud:Y->u3:A | c12 |
| three_sink_tree ud:Y->u2:A | c12 |
| thirty_node_tree ud:Y->u1:A | c14 |
| thirty_node_tree ud:Y->u2:A | c14 |
| thirty_node_tree ud:Y->u3:A | c14 |
| five_sink_tree ud:Y->u2:A | c12 |
| five_sink_tree ud:Y->u4:A | c12 |
| five_sink_tree ud:Y->u5:A | c12 |
| five_sink_tree ud:Y->u1:A | c12 |
| five_sink_tree ud:Y->u3:A | c12 |
| aggressor_tree ud:Y->u2:A | c14 |
| aggressor_tree ud:Y->u3:A | c14 |
| aggressor_tree ud:Y->u1:A | c14 |

## Reduction against one transient

Both were run in the same `make nets` run on one core: the reduction of mesh_32x32_1
(1026 nodes) from reading its SPEF to the models of all its sinks at order 8,
and one ngspice transient of its full net at its first training slew, loading included.

| case | nodes | reduction CPU s | one transient CPU s | transient over reduction |
|---|---|---|---|---|
| mesh_32x32_1 | 1026 | 2.44 | 11.20 | 4.58 |
