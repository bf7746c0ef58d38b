* icy-crossings test: last falling crossing of each share of a PWL waveform
vout out 0 pwl(${pwl})
rout out 0 1k
.control
tran ${step} ${stop}
${measures}
echo icy-done
.endc
.end
