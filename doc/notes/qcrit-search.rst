Critical-charge search at 0.8 V and -40 C
=========================================

Three problems were met while the bisection was brought up, in qcrit_retention runs
(``make qcrit MODE=retention``) on the schematic bit cell.

A strike close to the critical charge left the cell near q = 0.25 V,
qb = 0.45 V for more than 20 ns at slow in retention, so a 20 ns window gave
no verdict. The window is now 100 ns, the verdict is taken at mid-window and
checked at the end, and the window doubles (up to eight times) when the cell
has not settled.

A 200 fC upper bracket drove the node far outside the rails and stopped
ngspice with "timestep too small". The bracket now ends at 60 fC.

With only the corner points of the pulse and a 50 ps maximum step the charge
read up to 1.6% high against a 5 ps reference. The strike source has a
breakpoint every 10 ps along the pulse, which agrees with the reference within
0.2%.
