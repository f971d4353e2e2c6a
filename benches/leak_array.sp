* SIBRA array retention leakage

.include ../build/cells/sibra_bitcell.spice
.include ../spice/sibra_array.sp

* Retention rail, wordlines low, bitlines held at the rail
Vvret vdda 0 {vret}
Vbl bl 0 {vret}
xarray bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl
+ bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl bl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 sibra_array

* Checkerboard, made by make leak-array-preload
.include ../build/benches/checkerboard_ic.sp

.control
set num_threads=1
save vvret#branch vbl#branch v(xarray.xr0c0.q) v(xarray.xr0c1.q) v(xarray.xr15c15.q) v(xarray.xr15c14.q)
tran 0.5n 30n
let failures = 0

* Check that the checkerboard held
let last = length(v(xarray.xr0c0.q)) - 1
let rail = v(xarray.xr0c0.q)[0]
if v(xarray.xr0c0.q)[last] < 0.9 * rail or v(xarray.xr15c15.q)[last] < 0.9 * rail
  echo error: a cell storing one lost its state
  let failures = failures + 1
end
if v(xarray.xr0c1.q)[last] > 0.1 * rail or v(xarray.xr15c14.q)[last] > 0.1 * rail
  echo error: a cell storing zero lost its state
  let failures = failures + 1
end

* Average the current from the rail and the bitlines once the state has settled
let i_rail = 1
let i_lines = 1
meas tran i_rail avg vvret#branch from=10n to=30n
meas tran i_lines avg vbl#branch from=10n to=30n
if i_rail > 0 or i_lines > 0
  echo error: no current drawn from the rail or the bitlines
  let failures = failures + 1
end
let i_array_nA = -1e9 * (i_rail + i_lines)
let i_bitlines_nA = -1e9 * i_lines

if failures = 0
  echo i_array_nA = $&i_array_nA
  echo i_bitlines_nA = $&i_bitlines_nA
  echo figure source: extracted array
end
.endc

.end
