* icy-crossings two-stage chain, ${kit} ${corner}
${models}
.temp ${temperature}
.option ${options}
.include cells.sp
vvdd nvdd 0 ${vdd}
${instances}
${net}
.control
set filetype=binary
${runs}
echo icy-done
.endc
.end
