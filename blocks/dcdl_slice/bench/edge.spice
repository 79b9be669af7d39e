* dcdl_slice independent deck: two pulses of a piecewise-linear source per code and
* frequency (half-period spacing, as the clock has), no clock source; the second pulse's
* crossings (the first sets every internal node's history) are computed in Tcl from wrdata
* (edge.measure.tcl).
* PINS: VDD VSS IN CODE[1] CODE[0] OUT
* CORNERS: short
* PROBES: T{0:3}
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vsup  vdd 0 @VDD@
Vsel0 s0 0 0
Vsel1 s1 0 0
* the same input shaping as the clocked bench (two kit inverters), so absolute delays compare
Vstep a 0 pwl(0 0 2n 0 2.05n @VDD@ 12n @VDD@ 12.05n 0 22n 0 22.05n @VDD@ 32n @VDD@ 32.05n 0)
Xdrv1 a 0 0 vdd vdd ab sky130_fd_sc_hd__inv_2
Xdrv2 ab 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
* the slice's own supply, apart from the drivers', for the current figures
Vsense vdd vsl 0
Xdut  vsl 0 in s1 s0 out dut
Cl    out 0 @CLOAD@
.control
set wr_singlescale
set wr_vecnames
foreach f @FREQS@
  let h = 0.5/$f
  let t1 = 2n + 50p
  let t2 = 2n + h
  let t3 = t2 + 50p
  let t4 = 2n + 2*h
  let t5 = t4 + 50p
  let t6 = 2n + 3*h
  let t7 = t6 + 50p
  let tstop = 2n + 4*h
  alter @vstep[pwl] = [ 0 0 2n 0 $&t1 @VDD@ $&t2 @VDD@ $&t3 0 $&t4 0 $&t5 @VDD@ $&t6 @VDD@ $&t7 0 ]
  foreach code 0 1 2 3
    let v0 = ($code % 2)*@VDD@
    let v1 = floor($code / 2)*@VDD@
    alter vsel0 dc = $&v0
    alter vsel1 dc = $&v1
    tran 1p $&tstop 0 @STEP@
    wrdata edge_c{$code}_f{$f}.txt v(in) v(out) v(xdut.xw.t0) v(xdut.xw.t1) v(xdut.xw.t2) v(xdut.xw.t3)
  end
end
* supply: the same two-pulse source at the power frequency (second cycle = one full
* period with every node's history set); sleep: a constant input, 20 ns of transient
let h = 0.5/@FPOWER@
let t1 = 2n + 50p
let t2 = 2n + h
let t3 = t2 + 50p
let t4 = 2n + 2*h
let t5 = t4 + 50p
let t6 = 2n + 3*h
let t7 = t6 + 50p
let tstop = 2n + 4*h
alter @vstep[pwl] = [ 0 0 2n 0 $&t1 @VDD@ $&t2 @VDD@ $&t3 0 $&t4 0 $&t5 @VDD@ $&t6 @VDD@ $&t7 0 ]
foreach code 0 3
  let v0 = ($code % 2)*@VDD@
  let v1 = floor($code / 2)*@VDD@
  alter vsel0 dc = $&v0
  alter vsel1 dc = $&v1
  tran 1p $&tstop 0 @STEP@
  wrdata supply_c{$code}.txt i(vsense)
end
foreach lvl 0 1
  let vl = $lvl*@VDD@
  alter @vstep[pwl] = [ 0 $&vl 20n $&vl ]
  foreach code 0 3
    let v0 = ($code % 2)*@VDD@
    let v1 = floor($code / 2)*@VDD@
    alter vsel0 dc = $&v0
    alter vsel1 dc = $&v1
    tran 10p 20n 0 @STEP@
    wrdata leak_c{$code}_in{$lvl}.txt i(vsense)
  end
end
quit
.endc
.end
