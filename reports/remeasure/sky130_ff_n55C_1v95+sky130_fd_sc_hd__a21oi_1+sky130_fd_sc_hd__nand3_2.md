# Re-measurement against direct .measure, sky130 ff_n55C_1v95

Made by: python -m crossings remeasure --kit sky130 --corner ff_n55C_1v95 --cells sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__nand3_2 (seed 20261219, 6 random points and one in the last interval per arc).

Cells: sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__nand3_2, 2 of the 4 cells built at ff_n55C_1v95, not the corner's report.

672 values compared, 0 beyond 5% or 2 ps.

Worst: sky130_fd_sc_hd__a21oi_1 B1>Y:fall:A1=0,A2=0 1430.34 ps 73.432 fF delay 20/20: store 85.225 ps, direct 87.231 ps (0.46 of the bound).

| cell | values | worst share of the bound | worst value |
|---|---|---|---|
| sky130_fd_sc_hd__a21oi_1 | 420 | 0.46 | sky130_fd_sc_hd__a21oi_1 B1>Y:fall:A1=0,A2=0 1430.34 ps 73.432 fF delay 20/20 |
| sky130_fd_sc_hd__nand3_2 | 252 | 0.31 | sky130_fd_sc_hd__nand3_2 A>Y:fall:B=1,C=1 1430.34 ps 265.420 fF delay 20/20 |

