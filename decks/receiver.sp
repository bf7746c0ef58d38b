* icy-crossings receiver charge and unloaded output runs, ${kit} ${corner}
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
