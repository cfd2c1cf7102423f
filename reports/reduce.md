# Reduction of meshes

Written by `tests/cases/nets/write_reduce_report.py` (`make reduce-report`) at commit 63e45e1, on one
core of an AMD EPYC. Times are CPU seconds of the float64 production path.

Each mesh is fed at one corner through a 10 ohm driver-side segment, with mesh segments of the
stated ratio times its conductance and 1 fF a node, and three sinks. The partition is recursive
Kernighan-Lin bisection with leaves of at most 12 inner nodes. The products column counts every
coefficient product of the series arithmetic. log10 det(G) is the decimal logarithm of the last
component's scale, which float64 cannot hold as a number once it passes 308 either way.

| mesh | nodes | blocks | largest block | widest matrix | log10 det(G) | partition s | reduction s | transfer s | products | moments finite | against Fraction | Fraction s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mesh_32x32_1 | 1025 | 156 | 36 | 55 | 495.0 | 0.20 | 1.38 | 0.003 | 2.291e+08 | yes | 5.1e-11 | 5552 |
| mesh_32x32_0.1 | 1025 | 156 | 36 | 55 | -525.1 | 0.19 | 1.31 | 0.003 | 2.291e+08 | yes | 5.6e-11 | 5523 |
| mesh_64x64_1 | 4097 | 583 | 85 | 132 | 2026.5 | 1.28 | 13.27 | 0.003 | 2.513e+09 | yes | not run | not run |
| mesh_64x64_0.1 | 4097 | 583 | 85 | 132 | -2065.6 | 1.24 | 10.91 | 0.003 | 2.513e+09 | yes | not run | not run |

The largest block is the most inner nodes that one block suppresses, and the widest matrix the
most rows (inner and boundary) that one elimination works on. Against Fraction is the worst
relative difference of the sixteen moments of every sink from those of the Fraction production
path in `tests/cases/nets/MESH_moments.json`, written by `write_mesh_moments.py`, and Fraction s
is the CPU time of that run as its file records it. The 64x64 meshes have no Fraction run.
