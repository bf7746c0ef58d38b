# Re-measurement against direct .measure, sg13g2 typ_1p20V_25C

Made by: python -m crossings remeasure --kit sg13g2 --corner typ_1p20V_25C --cells sg13g2_inv_4 (seed 20261219, 6 random points and one in the last interval per arc).

Cells: sg13g2_inv_4, 1 of the 2 cells built at typ_1p20V_25C, not the corner's report.

84 values compared, 0 beyond 5% or 2 ps.

Worst: sg13g2_inv_4 A>Y:fall:- 1474.92 ps 1259.002 fF delay 20/20: store 192.140 ps, direct 196.892 ps (0.48 of the bound).

| cell | values | worst share of the bound | worst value |
|---|---|---|---|
| sg13g2_inv_4 | 84 | 0.48 | sg13g2_inv_4 A>Y:fall:- 1474.92 ps 1259.002 fF delay 20/20 |

