# Re-measurement against direct .measure, sky130 tt_025C_1v80

Made by: python -m crossings remeasure --kit sky130 --corner tt_025C_1v80 (seed 20261219, 6 random points and one in the last interval per arc).

840 values compared, 0 beyond 5% or 2 ps.

Worst: sky130_fd_sc_hd__a21oi_1 B1>Y:fall:A1=0,A2=0 1430.34 ps 62.100 fF delay 20/20: store 146.100 ps, direct 148.252 ps (0.29 of the bound).

| cell | values | worst share of the bound | worst value |
|---|---|---|---|
| sky130_fd_sc_hd__a21oi_1 | 420 | 0.29 | sky130_fd_sc_hd__a21oi_1 B1>Y:fall:A1=0,A2=0 1430.34 ps 62.100 fF delay 20/20 |
| sky130_fd_sc_hd__nand3_2 | 252 | 0.23 | sky130_fd_sc_hd__nand3_2 A>Y:fall:B=1,C=1 1430.34 ps 242.103 fF delay 20/20 |
| sky130_fd_sc_hd__clkbuf_8 | 84 | 0.23 | sky130_fd_sc_hd__clkbuf_8 A>X:fall:- 761.44 ps 4.900 fF delay 20/20 |
| sky130_fd_sc_hd__inv_1 | 84 | 0.20 | sky130_fd_sc_hd__inv_1 A>Y:fall:- 1430.34 ps 124.130 fF delay 20/20 |

