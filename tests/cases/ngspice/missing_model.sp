* ngspice case: a diode with no model

v1 a 0 1
r1 a b 1k
d1 b 0 nodiode

.control
set num_threads=1
op
let vb = v(b)
print vb
echo SIBRA_RUN_COMPLETE
.endc
.end
