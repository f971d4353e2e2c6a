SIBRA pattern bench
* typed out by scripts/type_benches.py; edit that script, not this deck

* vdd and vret come from the corner that runs this deck
.include ../build/ctrl/sibra_ctrl_routed.spice
.include ../build/cells/sibra_inv.spice
.include ../build/cells/sibra_nand2.spice
.include ../build/cells/sibra_wldrv.spice
.include ../build/cells/sibra_wlen.spice
.include ../build/cells/sibra_precharge.spice
.include ../build/cells/sibra_wdrv_mux.spice
.include ../build/cells/sibra_sa.spice
.include ../build/cells/sibra_sadly.spice
.include ../build/cells/sibra_header.spice
.include ../build/cells/sibra_bitcell.spice
.include ../spice/sibra_rowdec.sp
.include ../spice/sibra_colio.sp
.include ../spice/sibra_array.sp
.include ../spice/sibra_macro.sp

* supplies
vdd VDD 0 {vdd}
vret VRET 0 {vret}
vss VSS 0 0
vssa VSSA 0 0

* macro with its output loads
xdut CLK RST_N CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VRET VSS VSSA sibra_macro
cq0 Q0 VSS 10f
cq1 Q1 VSS 10f
cq2 Q2 VSS 10f
cq3 Q3 VSS 10f
cq4 Q4 VSS 10f
cq5 Q5 VSS 10f
cq6 Q6 VSS 10f
cq7 Q7 VSS 10f
cready READY VSS 10f

* clock and inputs through their source resistance
vclk clk_src 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_src CLK 100
vrst_n rst_n_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst_n rst_n_src RST_N 100
vcs cs_src 0 pwl(0 0 10.2n 0 10.3n {vdd})
rcs cs_src CS 100
vwe we_src 0 pwl(0 0 30.2n 0 30.3n {vdd} 670.2n {vdd} 670.3n 0 1310.2n 0 1310.3n {vdd} 1950.2n {vdd} 1950.3n 0)
rwe we_src WE 100
va0 a0_src 0 pwl(0 0 10.2n 0 10.3n {vdd} 30.2n {vdd} 30.3n 0 50.2n 0 50.3n {vdd} 70.2n {vdd} 70.3n 0 90.2n 0 90.3n {vdd} 110.2n {vdd} 110.3n 0 130.2n 0 130.3n {vdd} 150.2n {vdd} 150.3n 0 170.2n 0 170.3n {vdd} 190.2n {vdd} 190.3n 0 210.2n 0 210.3n {vdd} 230.2n {vdd} 230.3n 0 250.2n 0 250.3n {vdd} 270.2n {vdd} 270.3n 0 290.2n 0 290.3n {vdd} 310.2n {vdd} 310.3n 0 330.2n 0 330.3n {vdd} 350.2n {vdd} 350.3n 0 370.2n 0 370.3n {vdd} 390.2n {vdd} 390.3n 0 410.2n 0 410.3n {vdd} 430.2n {vdd} 430.3n 0 450.2n 0 450.3n {vdd} 470.2n {vdd} 470.3n 0 490.2n 0 490.3n {vdd} 510.2n {vdd} 510.3n 0 530.2n 0 530.3n {vdd} 550.2n {vdd} 550.3n 0 570.2n 0 570.3n {vdd} 590.2n {vdd} 590.3n 0 610.2n 0 610.3n {vdd} 630.2n {vdd} 630.3n 0 650.2n 0 650.3n {vdd} 690.2n {vdd} 690.3n 0 730.2n 0 730.3n {vdd} 770.2n {vdd} 770.3n 0 810.2n 0 810.3n {vdd} 850.2n {vdd} 850.3n 0 890.2n 0 890.3n {vdd} 930.2n {vdd} 930.3n 0 970.2n 0 970.3n {vdd} 1010.2n {vdd} 1010.3n 0 1050.2n 0 1050.3n {vdd} 1090.2n {vdd} 1090.3n 0 1130.2n 0 1130.3n {vdd} 1170.2n {vdd} 1170.3n 0 1210.2n 0 1210.3n {vdd} 1250.2n {vdd} 1250.3n 0 1290.2n 0 1290.3n {vdd} 1310.2n {vdd} 1310.3n 0 1330.2n 0 1330.3n {vdd} 1350.2n {vdd} 1350.3n 0 1370.2n 0 1370.3n {vdd} 1390.2n {vdd} 1390.3n 0 1410.2n 0 1410.3n {vdd} 1430.2n {vdd} 1430.3n 0 1450.2n 0 1450.3n {vdd} 1470.2n {vdd} 1470.3n 0 1490.2n 0 1490.3n {vdd} 1510.2n {vdd} 1510.3n 0 1530.2n 0 1530.3n {vdd} 1550.2n {vdd} 1550.3n 0 1570.2n 0 1570.3n {vdd} 1590.2n {vdd} 1590.3n 0 1610.2n 0 1610.3n {vdd} 1630.2n {vdd} 1630.3n 0 1650.2n 0 1650.3n {vdd} 1670.2n {vdd} 1670.3n 0 1690.2n 0 1690.3n {vdd} 1710.2n {vdd} 1710.3n 0 1730.2n 0 1730.3n {vdd} 1750.2n {vdd} 1750.3n 0 1770.2n 0 1770.3n {vdd} 1790.2n {vdd} 1790.3n 0 1810.2n 0 1810.3n {vdd} 1830.2n {vdd} 1830.3n 0 1850.2n 0 1850.3n {vdd} 1870.2n {vdd} 1870.3n 0 1890.2n 0 1890.3n {vdd} 1910.2n {vdd} 1910.3n 0 1930.2n 0 1930.3n {vdd} 1950.2n {vdd} 1950.3n 0 1970.2n 0 1970.3n {vdd} 2010.2n {vdd} 2010.3n 0 2050.2n 0 2050.3n {vdd} 2090.2n {vdd} 2090.3n 0 2130.2n 0 2130.3n {vdd} 2170.2n {vdd} 2170.3n 0 2210.2n 0 2210.3n {vdd} 2250.2n {vdd} 2250.3n 0 2290.2n 0 2290.3n {vdd} 2330.2n {vdd} 2330.3n 0 2370.2n 0 2370.3n {vdd} 2410.2n {vdd} 2410.3n 0 2450.2n 0 2450.3n {vdd} 2490.2n {vdd} 2490.3n 0 2530.2n 0 2530.3n {vdd} 2570.2n {vdd} 2570.3n 0)
ra0 a0_src A0 100
va1 a1_src 0 pwl(0 0 70.2n 0 70.3n {vdd} 110.2n {vdd} 110.3n 0 150.2n 0 150.3n {vdd} 190.2n {vdd} 190.3n 0 230.2n 0 230.3n {vdd} 270.2n {vdd} 270.3n 0 310.2n 0 310.3n {vdd} 350.2n {vdd} 350.3n 0 390.2n 0 390.3n {vdd} 430.2n {vdd} 430.3n 0 470.2n 0 470.3n {vdd} 510.2n {vdd} 510.3n 0 550.2n 0 550.3n {vdd} 590.2n {vdd} 590.3n 0 630.2n 0 630.3n {vdd} 670.2n {vdd} 670.3n 0 710.2n 0 710.3n {vdd} 750.2n {vdd} 750.3n 0 790.2n 0 790.3n {vdd} 830.2n {vdd} 830.3n 0 870.2n 0 870.3n {vdd} 910.2n {vdd} 910.3n 0 950.2n 0 950.3n {vdd} 990.2n {vdd} 990.3n 0 1030.2n 0 1030.3n {vdd} 1070.2n {vdd} 1070.3n 0 1110.2n 0 1110.3n {vdd} 1150.2n {vdd} 1150.3n 0 1190.2n 0 1190.3n {vdd} 1230.2n {vdd} 1230.3n 0 1270.2n 0 1270.3n {vdd} 1310.2n {vdd} 1310.3n 0 1350.2n 0 1350.3n {vdd} 1390.2n {vdd} 1390.3n 0 1430.2n 0 1430.3n {vdd} 1470.2n {vdd} 1470.3n 0 1510.2n 0 1510.3n {vdd} 1550.2n {vdd} 1550.3n 0 1590.2n 0 1590.3n {vdd} 1630.2n {vdd} 1630.3n 0 1670.2n 0 1670.3n {vdd} 1710.2n {vdd} 1710.3n 0 1750.2n 0 1750.3n {vdd} 1790.2n {vdd} 1790.3n 0 1830.2n 0 1830.3n {vdd} 1870.2n {vdd} 1870.3n 0 1910.2n 0 1910.3n {vdd} 1950.2n {vdd} 1950.3n 0 1990.2n 0 1990.3n {vdd} 2030.2n {vdd} 2030.3n 0 2070.2n 0 2070.3n {vdd} 2110.2n {vdd} 2110.3n 0 2150.2n 0 2150.3n {vdd} 2190.2n {vdd} 2190.3n 0 2230.2n 0 2230.3n {vdd} 2270.2n {vdd} 2270.3n 0 2310.2n 0 2310.3n {vdd} 2350.2n {vdd} 2350.3n 0 2390.2n 0 2390.3n {vdd} 2430.2n {vdd} 2430.3n 0 2470.2n 0 2470.3n {vdd} 2510.2n {vdd} 2510.3n 0 2550.2n 0 2550.3n {vdd})
ra1 a1_src A1 100
va2 a2_src 0 pwl(0 0 110.2n 0 110.3n {vdd} 190.2n {vdd} 190.3n 0 270.2n 0 270.3n {vdd} 350.2n {vdd} 350.3n 0 430.2n 0 430.3n {vdd} 510.2n {vdd} 510.3n 0 590.2n 0 590.3n {vdd} 670.2n {vdd} 670.3n 0 750.2n 0 750.3n {vdd} 830.2n {vdd} 830.3n 0 910.2n 0 910.3n {vdd} 990.2n {vdd} 990.3n 0 1070.2n 0 1070.3n {vdd} 1150.2n {vdd} 1150.3n 0 1230.2n 0 1230.3n {vdd} 1310.2n {vdd} 1310.3n 0 1390.2n 0 1390.3n {vdd} 1470.2n {vdd} 1470.3n 0 1550.2n 0 1550.3n {vdd} 1630.2n {vdd} 1630.3n 0 1710.2n 0 1710.3n {vdd} 1790.2n {vdd} 1790.3n 0 1870.2n 0 1870.3n {vdd} 1950.2n {vdd} 1950.3n 0 2030.2n 0 2030.3n {vdd} 2110.2n {vdd} 2110.3n 0 2190.2n 0 2190.3n {vdd} 2270.2n {vdd} 2270.3n 0 2350.2n 0 2350.3n {vdd} 2430.2n {vdd} 2430.3n 0 2510.2n 0 2510.3n {vdd})
ra2 a2_src A2 100
va3 a3_src 0 pwl(0 0 190.2n 0 190.3n {vdd} 350.2n {vdd} 350.3n 0 510.2n 0 510.3n {vdd} 670.2n {vdd} 670.3n 0 830.2n 0 830.3n {vdd} 990.2n {vdd} 990.3n 0 1150.2n 0 1150.3n {vdd} 1310.2n {vdd} 1310.3n 0 1470.2n 0 1470.3n {vdd} 1630.2n {vdd} 1630.3n 0 1790.2n 0 1790.3n {vdd} 1950.2n {vdd} 1950.3n 0 2110.2n 0 2110.3n {vdd} 2270.2n {vdd} 2270.3n 0 2430.2n 0 2430.3n {vdd})
ra3 a3_src A3 100
va4 a4_src 0 pwl(0 0 350.2n 0 350.3n {vdd} 670.2n {vdd} 670.3n 0 990.2n 0 990.3n {vdd} 1310.2n {vdd} 1310.3n 0 1630.2n 0 1630.3n {vdd} 1950.2n {vdd} 1950.3n 0 2270.2n 0 2270.3n {vdd})
ra4 a4_src A4 100
vd0 d0_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 90.2n {vdd} 90.3n 0 130.2n 0 130.3n {vdd} 170.2n {vdd} 170.3n 0 210.2n 0 210.3n {vdd} 250.2n {vdd} 250.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 370.2n 0 370.3n {vdd} 410.2n {vdd} 410.3n 0 450.2n 0 450.3n {vdd} 490.2n {vdd} 490.3n 0 530.2n 0 530.3n {vdd} 570.2n {vdd} 570.3n 0 610.2n 0 610.3n {vdd} 650.2n {vdd} 650.3n 0 1310.2n 0 1310.3n {vdd} 1330.2n {vdd} 1330.3n 0 1370.2n 0 1370.3n {vdd} 1410.2n {vdd} 1410.3n 0 1450.2n 0 1450.3n {vdd} 1490.2n {vdd} 1490.3n 0 1530.2n 0 1530.3n {vdd} 1570.2n {vdd} 1570.3n 0 1610.2n 0 1610.3n {vdd} 1650.2n {vdd} 1650.3n 0 1690.2n 0 1690.3n {vdd} 1730.2n {vdd} 1730.3n 0 1770.2n 0 1770.3n {vdd} 1810.2n {vdd} 1810.3n 0 1850.2n 0 1850.3n {vdd} 1890.2n {vdd} 1890.3n 0 1930.2n 0 1930.3n {vdd} 1950.2n {vdd} 1950.3n 0)
rd0 d0_src D0 100
vd1 d1_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 90.2n {vdd} 90.3n 0 130.2n 0 130.3n {vdd} 170.2n {vdd} 170.3n 0 210.2n 0 210.3n {vdd} 250.2n {vdd} 250.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 370.2n 0 370.3n {vdd} 410.2n {vdd} 410.3n 0 450.2n 0 450.3n {vdd} 490.2n {vdd} 490.3n 0 530.2n 0 530.3n {vdd} 570.2n {vdd} 570.3n 0 610.2n 0 610.3n {vdd} 650.2n {vdd} 650.3n 0 1310.2n 0 1310.3n {vdd} 1330.2n {vdd} 1330.3n 0 1370.2n 0 1370.3n {vdd} 1410.2n {vdd} 1410.3n 0 1450.2n 0 1450.3n {vdd} 1490.2n {vdd} 1490.3n 0 1530.2n 0 1530.3n {vdd} 1570.2n {vdd} 1570.3n 0 1610.2n 0 1610.3n {vdd} 1650.2n {vdd} 1650.3n 0 1690.2n 0 1690.3n {vdd} 1730.2n {vdd} 1730.3n 0 1770.2n 0 1770.3n {vdd} 1810.2n {vdd} 1810.3n 0 1850.2n 0 1850.3n {vdd} 1890.2n {vdd} 1890.3n 0 1930.2n 0 1930.3n {vdd} 1950.2n {vdd} 1950.3n 0)
rd1 d1_src D1 100
vd2 d2_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 90.2n {vdd} 90.3n 0 130.2n 0 130.3n {vdd} 170.2n {vdd} 170.3n 0 210.2n 0 210.3n {vdd} 250.2n {vdd} 250.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 370.2n 0 370.3n {vdd} 410.2n {vdd} 410.3n 0 450.2n 0 450.3n {vdd} 490.2n {vdd} 490.3n 0 530.2n 0 530.3n {vdd} 570.2n {vdd} 570.3n 0 610.2n 0 610.3n {vdd} 650.2n {vdd} 650.3n 0 1310.2n 0 1310.3n {vdd} 1330.2n {vdd} 1330.3n 0 1370.2n 0 1370.3n {vdd} 1410.2n {vdd} 1410.3n 0 1450.2n 0 1450.3n {vdd} 1490.2n {vdd} 1490.3n 0 1530.2n 0 1530.3n {vdd} 1570.2n {vdd} 1570.3n 0 1610.2n 0 1610.3n {vdd} 1650.2n {vdd} 1650.3n 0 1690.2n 0 1690.3n {vdd} 1730.2n {vdd} 1730.3n 0 1770.2n 0 1770.3n {vdd} 1810.2n {vdd} 1810.3n 0 1850.2n 0 1850.3n {vdd} 1890.2n {vdd} 1890.3n 0 1930.2n 0 1930.3n {vdd} 1950.2n {vdd} 1950.3n 0)
rd2 d2_src D2 100
vd3 d3_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 90.2n {vdd} 90.3n 0 130.2n 0 130.3n {vdd} 170.2n {vdd} 170.3n 0 210.2n 0 210.3n {vdd} 250.2n {vdd} 250.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 370.2n 0 370.3n {vdd} 410.2n {vdd} 410.3n 0 450.2n 0 450.3n {vdd} 490.2n {vdd} 490.3n 0 530.2n 0 530.3n {vdd} 570.2n {vdd} 570.3n 0 610.2n 0 610.3n {vdd} 650.2n {vdd} 650.3n 0 1310.2n 0 1310.3n {vdd} 1330.2n {vdd} 1330.3n 0 1370.2n 0 1370.3n {vdd} 1410.2n {vdd} 1410.3n 0 1450.2n 0 1450.3n {vdd} 1490.2n {vdd} 1490.3n 0 1530.2n 0 1530.3n {vdd} 1570.2n {vdd} 1570.3n 0 1610.2n 0 1610.3n {vdd} 1650.2n {vdd} 1650.3n 0 1690.2n 0 1690.3n {vdd} 1730.2n {vdd} 1730.3n 0 1770.2n 0 1770.3n {vdd} 1810.2n {vdd} 1810.3n 0 1850.2n 0 1850.3n {vdd} 1890.2n {vdd} 1890.3n 0 1930.2n 0 1930.3n {vdd} 1950.2n {vdd} 1950.3n 0)
rd3 d3_src D3 100
vd4 d4_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 90.2n {vdd} 90.3n 0 130.2n 0 130.3n {vdd} 170.2n {vdd} 170.3n 0 210.2n 0 210.3n {vdd} 250.2n {vdd} 250.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 370.2n 0 370.3n {vdd} 410.2n {vdd} 410.3n 0 450.2n 0 450.3n {vdd} 490.2n {vdd} 490.3n 0 530.2n 0 530.3n {vdd} 570.2n {vdd} 570.3n 0 610.2n 0 610.3n {vdd} 650.2n {vdd} 650.3n 0 1310.2n 0 1310.3n {vdd} 1330.2n {vdd} 1330.3n 0 1370.2n 0 1370.3n {vdd} 1410.2n {vdd} 1410.3n 0 1450.2n 0 1450.3n {vdd} 1490.2n {vdd} 1490.3n 0 1530.2n 0 1530.3n {vdd} 1570.2n {vdd} 1570.3n 0 1610.2n 0 1610.3n {vdd} 1650.2n {vdd} 1650.3n 0 1690.2n 0 1690.3n {vdd} 1730.2n {vdd} 1730.3n 0 1770.2n 0 1770.3n {vdd} 1810.2n {vdd} 1810.3n 0 1850.2n 0 1850.3n {vdd} 1890.2n {vdd} 1890.3n 0 1930.2n 0 1930.3n {vdd} 1950.2n {vdd} 1950.3n 0)
rd4 d4_src D4 100
vd5 d5_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 90.2n {vdd} 90.3n 0 130.2n 0 130.3n {vdd} 170.2n {vdd} 170.3n 0 210.2n 0 210.3n {vdd} 250.2n {vdd} 250.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 370.2n 0 370.3n {vdd} 410.2n {vdd} 410.3n 0 450.2n 0 450.3n {vdd} 490.2n {vdd} 490.3n 0 530.2n 0 530.3n {vdd} 570.2n {vdd} 570.3n 0 610.2n 0 610.3n {vdd} 650.2n {vdd} 650.3n 0 1310.2n 0 1310.3n {vdd} 1330.2n {vdd} 1330.3n 0 1370.2n 0 1370.3n {vdd} 1410.2n {vdd} 1410.3n 0 1450.2n 0 1450.3n {vdd} 1490.2n {vdd} 1490.3n 0 1530.2n 0 1530.3n {vdd} 1570.2n {vdd} 1570.3n 0 1610.2n 0 1610.3n {vdd} 1650.2n {vdd} 1650.3n 0 1690.2n 0 1690.3n {vdd} 1730.2n {vdd} 1730.3n 0 1770.2n 0 1770.3n {vdd} 1810.2n {vdd} 1810.3n 0 1850.2n 0 1850.3n {vdd} 1890.2n {vdd} 1890.3n 0 1930.2n 0 1930.3n {vdd} 1950.2n {vdd} 1950.3n 0)
rd5 d5_src D5 100
vd6 d6_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 90.2n {vdd} 90.3n 0 130.2n 0 130.3n {vdd} 170.2n {vdd} 170.3n 0 210.2n 0 210.3n {vdd} 250.2n {vdd} 250.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 370.2n 0 370.3n {vdd} 410.2n {vdd} 410.3n 0 450.2n 0 450.3n {vdd} 490.2n {vdd} 490.3n 0 530.2n 0 530.3n {vdd} 570.2n {vdd} 570.3n 0 610.2n 0 610.3n {vdd} 650.2n {vdd} 650.3n 0 1310.2n 0 1310.3n {vdd} 1330.2n {vdd} 1330.3n 0 1370.2n 0 1370.3n {vdd} 1410.2n {vdd} 1410.3n 0 1450.2n 0 1450.3n {vdd} 1490.2n {vdd} 1490.3n 0 1530.2n 0 1530.3n {vdd} 1570.2n {vdd} 1570.3n 0 1610.2n 0 1610.3n {vdd} 1650.2n {vdd} 1650.3n 0 1690.2n 0 1690.3n {vdd} 1730.2n {vdd} 1730.3n 0 1770.2n 0 1770.3n {vdd} 1810.2n {vdd} 1810.3n 0 1850.2n 0 1850.3n {vdd} 1890.2n {vdd} 1890.3n 0 1930.2n 0 1930.3n {vdd} 1950.2n {vdd} 1950.3n 0)
rd6 d6_src D6 100
vd7 d7_src 0 pwl(0 0 50.2n 0 50.3n {vdd} 90.2n {vdd} 90.3n 0 130.2n 0 130.3n {vdd} 170.2n {vdd} 170.3n 0 210.2n 0 210.3n {vdd} 250.2n {vdd} 250.3n 0 290.2n 0 290.3n {vdd} 330.2n {vdd} 330.3n 0 370.2n 0 370.3n {vdd} 410.2n {vdd} 410.3n 0 450.2n 0 450.3n {vdd} 490.2n {vdd} 490.3n 0 530.2n 0 530.3n {vdd} 570.2n {vdd} 570.3n 0 610.2n 0 610.3n {vdd} 650.2n {vdd} 650.3n 0 1310.2n 0 1310.3n {vdd} 1330.2n {vdd} 1330.3n 0 1370.2n 0 1370.3n {vdd} 1410.2n {vdd} 1410.3n 0 1450.2n 0 1450.3n {vdd} 1490.2n {vdd} 1490.3n 0 1530.2n 0 1530.3n {vdd} 1570.2n {vdd} 1570.3n 0 1610.2n 0 1610.3n {vdd} 1650.2n {vdd} 1650.3n 0 1690.2n 0 1690.3n {vdd} 1730.2n {vdd} 1730.3n 0 1770.2n 0 1770.3n {vdd} 1810.2n {vdd} 1810.3n 0 1850.2n 0 1850.3n {vdd} 1890.2n {vdd} 1890.3n 0 1930.2n 0 1930.3n {vdd} 1950.2n {vdd} 1950.3n 0)
rd7 d7_src D7 100
vsleep sleep_src 0 pwl(0 0)
rsleep sleep_src SLEEP 100

* initial conditions of the active state
.ic v(xdut.VDDA)={vdd} v(xdut.xheader.gv)=0 v(xdut.xheader.gr)={vdd}

* inverse checkerboard preloaded
.include ../build/benches/checkerboard_inverse.inc

.control
set num_threads=1
save VDD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
tran 1n 2606n 0 5n uic
let vd = v(VDD)[0]
let vh = vd / 2
let errors = 0
let fails = 0
.include ../build/benches/pattern_reads.inc
echo reads checked: 65 of 8 bits

* print the figures only if every measure found its value
if fails eq 0
  print errors
else
  echo error: $&fails measures found nothing so no figure is printed
end
echo figure source: periphery schematic with estimated wire loads, array extracted (C only) and controller routed (kit standard cells, SPEF wiring capacitance to VSS, no wire resistance)
set cpu = `python3 -c "import os; d = '/proc/' + str(os.getppid()); d = d if open(d + '/comm').read().startswith('ngspice') else '/proc/' + open(d + '/stat').read().split(')')[-1].split()[1]; print(round(int(open(d + '/schedstat').read().split()[0]) / 1e9, 2))"`
echo cpu_s = $cpu
.endc
.end
