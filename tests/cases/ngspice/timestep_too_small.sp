* ngspice case: a diode stepped by 100 V

v1 a 0 pulse(0 100 1n 1f 1f 1n 2n)
d1 a 0 hard
.model hard d(is=1e-14 rs=0)

.control
set num_threads=1
tran 1p 5n
echo SIBRA_RUN_COMPLETE
.endc
.end
