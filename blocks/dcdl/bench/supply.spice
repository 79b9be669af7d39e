* dcdl independent supply deck (against power.spice), tt: the 100 MHz lock code from this deck's
* own delays at codes 0 and 63, a piecewise-linear clock of two periods at @FPOWER@ Hz (the first
* fills the line, the second is averaged in Tcl from wrdata), and the sleep current as the last
* value of a 20 ns run with IN parked high (not an operating point).
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: tt
* DEFER: the whole 4,084-transistor line at a 5 ps step costs 15-25 s of one core per simulated ns (measured; extracted about 3x): hours at tt/ss/ff on both views, beyond CI's hour on 8 cores (make FULL=1)
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vsup vdd 0 @VDD@
Vb7 b7 0 0
Vb6 b6 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Va a 0 @VDD@
Xdrv1 a 0 0 vdd vdd ab sky130_fd_sc_hd__inv_2
Xdrv2 ab 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Vsense vdd vl 0
Xdut vl 0 in b7 b6 b5 b4 b3 b2 b1 b0 0 0 0 out xref dut
Clo  out 0 @CLOAD@
Clx  xref 0 @CLOAD@
.control
* scalars used across analyses are declared before the first one (a vector first made after an
* analysis belongs to its plot and is gone at the next)
let d0v = 0
let d1v = 0
let tp = 0
let kk = 0
let y = 0
let bx = 0
let by = 0
let gi = 0
let vv = 0
let p1 = 0
let p2 = 0
let p3 = 0
let p4 = 0
let p5 = 0
let p6 = 0
let p7 = 0
let p8 = 0
let tstop = 0
set wr_singlescale
set wr_vecnames
let h = 0.5/@FPOWER@
* one low pulse: the delays at codes 0 and 63 (Gray 00100000: CODE[5] alone)
alter @va[pwl] = [ 0 @VDD@ 1n @VDD@ 1.05n 0 3n 0 3.05n @VDD@ ]
foreach code 0 63
  alter vb5 dc = 0
  if $code = 63
    alter vb5 dc = @VDD@
  end
  tran 1p 30n 0 @STEP@
  meas tran tx WHEN v(out)=@VDD@/2 FALL=1
  if $code = 0
    let d0v = tx - 1n
  else
    let d1v = tx - 1n
  end
end
let tp = (d1v - d0v)/63
let kk = floor((h - d0v)/tp + 0.5)
echo "code_lock	$&kk" >> meas.txt
let y = floor(kk/2)
foreach i 0 1 2 3 4 5 6 7
  let bx = floor(kk/(2^$i)) % 2
  let by = floor(y/(2^$i)) % 2
  let gi = (bx + by) % 2
  let vv = gi*@VDD@
  alter vb$i dc = $&vv
end
* two periods (IN low first), then the second is averaged
let p1 = 2n
let p2 = p1 + 50p
let p3 = p1 + h
let p4 = p3 + 50p
let p5 = p1 + 2*h
let p6 = p5 + 50p
let p7 = p1 + 3*h
let p8 = p7 + 50p
let tstop = p1 + 4*h
alter @va[pwl] = [ 0 @VDD@ $&p1 @VDD@ $&p2 0 $&p3 0 $&p4 @VDD@ $&p5 @VDD@ $&p6 0 $&p7 0 $&p8 @VDD@ ]
tran 1p $&tstop 0 @STEP@
wrdata supply_lock.txt i(vsense)
echo "t_avg0	$&p5" >> meas.txt
echo "t_avg1	$&tstop" >> meas.txt
* asleep: IN parked high, 20 ns, at the lock code, 0 and 255 (Gray 10000000)
alter @va[pwl] = [ 0 @VDD@ 1 @VDD@ ]
tran 10p 20n 0 @STEP@
wrdata leak_lock.txt i(vsense)
foreach i 0 1 2 3 4 5 6
  alter vb$i dc = 0
end
alter vb7 dc = 0
tran 10p 20n 0 @STEP@
wrdata leak_c0.txt i(vsense)
alter vb7 dc = @VDD@
tran 10p 20n 0 @STEP@
wrdata leak_c255.txt i(vsense)
quit
.endc
.end
