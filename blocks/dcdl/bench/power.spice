* dcdl supply bench: VDD current with a 50 % clock at @FPOWER@ Hz on IN, at the lock codes of
* 40 MHz, @FPOWER@ Hz and 160 MHz (the code whose delay is half that period, from the delays at
* codes 0 and 31 measured first), unused taps gated by the line itself; and asleep, IN parked
* high, at codes 0, the @FPOWER@ Hz lock code and 255 (the retained code can be any).
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: short
* DEFER: the whole 4,084-transistor line at a 5 ps step costs 15-25 s of one core per simulated ns (measured; extracted about 3x): hours at tt/ss/ff on both views, beyond CI's hour on 8 cores (make FULL=1)
* Current averaged over 3 cycles after one settling cycle (the line filled); OUT and XREF loaded with @CLOAD@.
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vdd  vdd 0 @VDD@
Vg7 g7 0 0
Vg6 g6 0 0
Vg5 g5 0 0
Vg4 g4 0 0
Vg3 g3 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vg0 g0 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0
Vclk clk 0 0
Xd1  clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xd2  clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
* the line's own supply, apart from the input drivers'
Vmeas vdd vdut 0
Xdut vdut 0 in g7 g6 g5 g4 g3 g2 g1 g0 f2 f1 f0 out xref dut
Cl   out 0 @CLOAD@
Cx   xref 0 @CLOAD@
.control
* scalars used across analyses are declared before the first one (a vector first made after an
* analysis belongs to its plot and is gone at the next)
let d0v = 0
let d1v = 0
let tap = 0
let per = 0
let pw = 0
let t0 = 0
let t1 = 0
let kc = 0
let g = 0
let vv = 0
let idd = 0
let istat = 0
let vm = @VDD@/2
* delays at codes 0 and 31 (Gray 10000: CODE[4] alone; one low pulse of 3 ns): the lock codes follow
alter @vclk[pulse] = [ @VDD@ 0 1n 50p 50p 3n 1u ]
foreach code 0 31
  alter vg4 dc = 0
  if $code = 31
    alter vg4 dc = @VDD@
  end
  tran 1p 16n 0 @STEP@
  meas tran tif WHEN v(in)=vm FALL=1
  meas tran tir WHEN v(in)=vm RISE=1
  meas tran tof WHEN v(out)=vm FALL=1
  meas tran tor WHEN v(out)=vm RISE=1
  if $code = 0
    let d0v = 0.5*(tof - tif + tor - tir)
  else
    let d1v = 0.5*(tof - tif + tor - tir)
  end
end
let tap = (d1v - d0v)/31
let per = 1/@FPOWER@
let pw = per/2 - 50p
let t0 = 1n + per
let t1 = t0 + 3*per
set t0s = "$&t0"
set t1s = "$&t1"
foreach fl 40e6 @FPOWER@ 160e6
  let kc = floor((0.5/$fl - d0v)/tap + 0.5)
  if kc < 0
    let kc = 0
  end
  if kc > 255
    let kc = 255
  end
  set ks = "$&kc"
  let g = floor(kc/128) % 2
  let vv = g*@VDD@
  alter vg7 dc = $&vv
  let g = (floor(kc/64) + floor(kc/128)) % 2
  let vv = g*@VDD@
  alter vg6 dc = $&vv
  let g = (floor(kc/32) + floor(kc/64)) % 2
  let vv = g*@VDD@
  alter vg5 dc = $&vv
  let g = (floor(kc/16) + floor(kc/32)) % 2
  let vv = g*@VDD@
  alter vg4 dc = $&vv
  let g = (floor(kc/8) + floor(kc/16)) % 2
  let vv = g*@VDD@
  alter vg3 dc = $&vv
  let g = (floor(kc/4) + floor(kc/8)) % 2
  let vv = g*@VDD@
  alter vg2 dc = $&vv
  let g = (floor(kc/2) + floor(kc/4)) % 2
  let vv = g*@VDD@
  alter vg1 dc = $&vv
  let g = (kc + floor(kc/2)) % 2
  let vv = g*@VDD@
  alter vg0 dc = $&vv
  alter @vclk[pulse] = [ @VDD@ 0 1n 50p 50p $&pw $&per ]
  tran 1p $t1s 0 @STEP@
  meas tran iavg AVG i(vmeas) FROM=$t0s TO=$t1s
  let idd = iavg*1e6
  if $fl = @FPOWER@
    echo "idd	$&idd" >> meas.txt
    echo "code_lock	$ks" >> meas.txt
    * asleep at this code: IN parked high
    alter vclk dc = @VDD@
    op
    let istat = i(vmeas)*1e6
    echo "istat@c_lock	$&istat" >> meas.txt
  else
    echo "idd_code@f{$fl}	$&idd" >> meas.txt
    echo "code@f{$fl}	$ks" >> meas.txt
  end
end
* asleep at codes 0 and 255
foreach code 0 255
  let vv = 0
  if $code = 255
    let vv = @VDD@
  end
  alter vg7 dc = $&vv
  foreach v vg6 vg5 vg4 vg3 vg2 vg1 vg0
    alter $v dc = 0
  end
  alter vclk dc = @VDD@
  op
  let istat = i(vmeas)*1e6
  echo "istat@c{$code}	$&istat" >> meas.txt
end
quit
.endc
.end
