* icy-crossings test: direct .measure runs in sequence on one cell, ${kit} ${corner}
${models}
.temp ${temperature}
.option method=gear reltol=1e-5 abstol=1e-14
.include cells.sp
vvdd nvdd 0 ${vdd}
${instances}
.control
${runs}
echo icy-done
.endc
.end
