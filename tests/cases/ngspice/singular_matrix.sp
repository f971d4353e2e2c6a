* ngspice case: an inductor between two voltage sources

v1 a 0 1
l1 a b 1u
v2 b 0 2

.control
set num_threads=1
op
let va = v(a)
print va
echo SIBRA_RUN_COMPLETE
.endc
.end
