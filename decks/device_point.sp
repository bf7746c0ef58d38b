* icy-crossings device operating points, ${kit} ${process} ${temperature} C
${models}
.temp ${temperature}

* n-type bias nodes d g b, and their mirror for p-type devices
vd d 0 0
vg g 0 0
vb b 0 0
ed dp 0 d 0 -1
eg gp 0 g 0 -1
eb bp 0 b 0 -1

${devices}
.control
${runs}
echo icy-done
.endc
.end
