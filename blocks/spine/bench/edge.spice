* spine independent deck: single edges per code, crossings computed in Tcl (edge.measure.tcl).
* PINS: VDDH VDD VSS CLK_IN EN CODE[1] CODE[0] CLK_OUT
* CORNERS: short
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vsup  vdd  0 @VDD@
Vsuph vddh 0 @VDDH@
Venab en   0 @VDD@
Vsel0 s0   0 0
Vsel1 s1   0 0
Vstim src  0 pwl(0 0 2n 0 '2n+@TRIN@' @VDDH@ 12n @VDDH@ '12n+@TRIN@' 0)
Rsrc  src  in   @RSRC@
Xdut  vddh vdd 0 in en s1 s0 out dut
Cl    out  0 @CLOAD@
.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3
  let v0 = ($code % 2)*@VDD@
  let v1 = floor($code / 2)*@VDD@
  alter vsel0 dc = $&v0
  alter vsel1 dc = $&v1
  tran 1p 22n 0 @STEP@
  wrdata edge_c{$code}.txt v(in) v(out)
end
quit
.endc
.end
