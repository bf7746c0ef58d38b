# Re-measurement against direct .measure, sky130 tt_025C_1v80

Made by: python -m crossings remeasure --kit sky130 --corner tt_025C_1v80 --cells sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__inv_1 (seed 20261219, 6 random points and one in the last interval per arc).

Cells: sky130_fd_sc_hd__clkbuf_8, sky130_fd_sc_hd__inv_1, 2 of the 4 cells built at tt_025C_1v80, not the corner's report.

168 values compared, 0 beyond 5% or 2 ps.

Worst: sky130_fd_sc_hd__clkbuf_8 A>X:fall:- 761.44 ps 4.900 fF delay 20/20: store -5.270 ps, direct -4.805 ps (0.23 of the bound).

| cell | values | worst share of the bound | worst value |
|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_8 | 84 | 0.23 | sky130_fd_sc_hd__clkbuf_8 A>X:fall:- 761.44 ps 4.900 fF delay 20/20 |
| sky130_fd_sc_hd__inv_1 | 84 | 0.20 | sky130_fd_sc_hd__inv_1 A>Y:fall:- 1430.34 ps 124.130 fF delay 20/20 |

