* icy-crossings direct measurement at chosen trip points, ${kit} ${corner}
${models}
.temp ${temperature}
.option ${options}
.include cells.sp
vvdd nvdd 0 ${vdd}
${instances}
.control
${runs}
echo icy-done
.endc
.end
