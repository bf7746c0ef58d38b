# Re-measurement against direct .measure, sg13g2 fast_1p32V_m55C

Made by: python -m crossings remeasure --kit sg13g2 --corner fast_1p32V_m55C --cells sg13g2_nor2_1 (seed 20261219, 6 random points and one in the last interval per arc).

Cells: sg13g2_nor2_1, 1 of the 2 cells built at fast_1p32V_m55C, not the corner's report.

168 values compared, 0 beyond 5% or 2 ps.

Worst: sg13g2_nor2_1 A>Y:fall:B=0 1430.34 ps 273.877 fF delay 20/20: store 45.988 ps, direct 47.011 ps (0.43 of the bound).

| cell | values | worst share of the bound | worst value |
|---|---|---|---|
| sg13g2_nor2_1 | 168 | 0.43 | sg13g2_nor2_1 A>Y:fall:B=0 1430.34 ps 273.877 fF delay 20/20 |

