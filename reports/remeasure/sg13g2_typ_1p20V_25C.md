# Re-measurement against direct .measure, sg13g2 typ_1p20V_25C

Made by: python -m crossings remeasure --kit sg13g2 --corner typ_1p20V_25C (seed 20261219, 6 random points and one in the last interval per arc).

252 values compared, 0 beyond 5% or 2 ps.

Worst: sg13g2_nor2_1 A>Y:fall:B=0 1430.34 ps 160.275 fF delay 20/20: store 82.657 ps, direct 84.901 ps (0.53 of the bound).

| cell | values | worst share of the bound | worst value |
|---|---|---|---|
| sg13g2_nor2_1 | 168 | 0.53 | sg13g2_nor2_1 A>Y:fall:B=0 1430.34 ps 160.275 fF delay 20/20 |
| sg13g2_inv_4 | 84 | 0.48 | sg13g2_inv_4 A>Y:fall:- 1474.92 ps 1259.002 fF delay 20/20 |

