* SIBRA sibra_nbhd, 3 x 3 bit cells, typed out by scripts/gen_array.py; edit that script, not this file

.subckt sibra_nbhd BL0 BL1 BL2 BLB0 BLB1 BLB2 WL0 WL1 WL2 VDDA VSS
xr0c0 BL0 BLB0 WL0 VDDA VSS sibra_bitcell
xr0c1 BL1 BLB1 WL0 VDDA VSS sibra_bitcell
xr0c2 BL2 BLB2 WL0 VDDA VSS sibra_bitcell
xr1c0 BL0 BLB0 WL1 VDDA VSS sibra_bitcell
xr1c1 BL1 BLB1 WL1 VDDA VSS sibra_bitcell
xr1c2 BL2 BLB2 WL1 VDDA VSS sibra_bitcell
xr2c0 BL0 BLB0 WL2 VDDA VSS sibra_bitcell
xr2c1 BL1 BLB1 WL2 VDDA VSS sibra_bitcell
xr2c2 BL2 BLB2 WL2 VDDA VSS sibra_bitcell
.ends sibra_nbhd
