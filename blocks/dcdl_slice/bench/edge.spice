* dcdl_slice independent deck: one rising and one falling edge per code, no clock;
* crossings computed in Tcl from wrdata (edge.measure.tcl).
* PINS: VDD VSS IN CODE[1] CODE[0] OUT
* CORNERS: short
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vsup  vdd 0 @VDD@
Vsel0 s0 0 0
Vsel1 s1 0 0
* the same input shaping as the clocked bench (two kit inverters), so absolute delays compare
Vstep a 0 pwl(0 0 2n 0 2.05n @VDD@ 12n @VDD@ 12.05n 0)
Xdrv1 a 0 0 vdd vdd ab sky130_fd_sc_hd__inv_2
Xdrv2 ab 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut  vdd 0 in s1 s0 out dut
Cl    out 0 @CLOAD@
.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3
  let v0 = ($code % 2)*@VDD@
  let v1 = floor($code / 2)*@VDD@
  alter vsel0 dc = $&v0
  alter vsel1 dc = $&v1
  tran 1p 22n 0 @STEP@
  wrdata edge_c{$code}.txt v(in) v(out) v(xdut.xw.t0) v(xdut.xw.t1) v(xdut.xw.t2) v(xdut.xw.t3)
end
quit
.endc
.end
