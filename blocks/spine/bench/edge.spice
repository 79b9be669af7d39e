* spine independent deck: two pulses of a piecewise-linear source per code and frequency
* (half-period spacing), no clock source; the second pulse's crossings are computed in Tcl
* (edge.measure.tcl).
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
Vstim src  0 pwl(0 0 2n 0 '2n+@TRIN@' @VDDH@ 12n @VDDH@ '12n+@TRIN@' 0 22n 0 '22n+@TRIN@' @VDDH@ 32n @VDDH@ '32n+@TRIN@' 0)
Rsrc  src  in   @RSRC@
Xdut  vddh vdd 0 in en s1 s0 out dut
Cl    out  0 @CLOAD@
.control
set wr_singlescale
set wr_vecnames
foreach f @FREQS@
  let h = 0.5/$f
  let t1 = 2n + @TRIN@
  let t2 = 2n + h
  let t3 = t2 + @TRIN@
  let t4 = 2n + 2*h
  let t5 = t4 + @TRIN@
  let t6 = 2n + 3*h
  let t7 = t6 + @TRIN@
  let tstop = 2n + 4*h
  alter @vstim[pwl] = [ 0 0 2n 0 $&t1 @VDDH@ $&t2 @VDDH@ $&t3 0 $&t4 0 $&t5 @VDDH@ $&t6 @VDDH@ $&t7 0 ]
  foreach code 0 1 2 3
    let v0 = ($code % 2)*@VDD@
    let v1 = floor($code / 2)*@VDD@
    alter vsel0 dc = $&v0
    alter vsel1 dc = $&v1
    tran 1p $&tstop 0 @STEP@
    wrdata edge_c{$code}_f{$f}.txt v(in) v(out)
  end
end
quit
.endc
.end
