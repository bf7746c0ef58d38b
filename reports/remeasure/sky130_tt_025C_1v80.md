# Re-measurement against direct .measure, sky130 tt_025C_1v80

Made by: python -m crossings remeasure --kit sky130 --corner tt_025C_1v80 (seed 20261219, 6 random points and one in the last interval per arc).

84 values compared, 0 beyond 5% or 2 ps.

Worst: sky130_fd_sc_hd__inv_1 A>Y:fall:- 1430.34 ps 124.193 fF delay 20/20: store 286.815 ps, direct 289.979 ps (0.22 of the bound).

