* Linear four-terminal network with a gate leak, for the charge ramp test
.subckt chargenet d g s b
cgd g d 1f
cgs g s 2f
cgb g b 3f
cdb d b 4f
csb s b 5f
rgs g s 1meg
.ends
