* icy-crossings device charge ramps, ${kit} ${process} ${temperature} C
${models}
.temp ${temperature}

* Trapezoidal steps make the summed terminal currents telescope to charge differences
.option method=trap reltol=1e-7 abstol=1e-16 vntol=1e-10

* mirror nodes for p-type devices; the ramped sources of d g b come with the devices
ed dp 0 d 0 -1
eg gp 0 g 0 -1
eb bp 0 b 0 -1

${devices}
.control
set filetype=binary
${runs}
echo icy-done
.endc
.end
