* icy-crossings test: straight ramp behind a resistor into an RC pi net with a linear receiver
vsource source 0 pwl(0 0 ${start} 0 ${end} 1)
rsource source d ${source}
cnear d 0 ${near}
rnet d l ${resistance}
cfar l 0 ${far}
cpin l 0 ${pin}
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20
.control
tran ${step} ${stop} 0 ${step}
${measures}
echo icy-done
.endc
.end
