* icy-crossings input capacitance (charge over swing), ${kit} ${corner}
${models}
.temp ${temperature}
.option ${options}
.include cells.sp
vvdd nvdd 0 ${vdd}
${instances}
.control
set filetype=binary
${runs}
echo icy-done
.endc
.end
