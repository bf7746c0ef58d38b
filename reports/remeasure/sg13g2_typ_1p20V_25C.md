# Re-measurement against direct .measure, sg13g2 typ_1p20V_25C

Made by: python -m crossings remeasure --kit sg13g2 --corner typ_1p20V_25C (seed 20261219, 6 random points and one in the last interval per arc).

84 values compared, 0 beyond 5% or 2 ps.

Worst: sg13g2_inv_4 A>Y:fall:- 1474.92 ps 1259.664 fF delay 20/20: store 191.733 ps, direct 197.145 ps (0.55 of the bound).

