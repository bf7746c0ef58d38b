* Test cell whose input pin is a linear 2 fF capacitor, and whose output is an ideal
* inverting source behind 10 kohm with 1 fF of its own
.subckt icy_linear_pin A Y VDD VSS
c1 A VSS 2f
b1 nout VSS v = v(VDD) - v(A)
r1 nout Y 10k
c2 Y VSS 1f
.ends
