* dcdl independent deck (against delay.spice): the same codes and pulse, written separately -
* the stimulus is one piecewise-linear source per code (no pulse re-shaping by alter of a PWL),
* the code bits are set from a Tcl-free bit table, and every crossing is computed in Tcl from
* wrdata tables (edge.measure.tcl), not by meas.
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: tt
* DEFER: the whole 4,084-transistor line at a 5 ps step costs 15-25 s of one core per simulated ns (measured; extracted about 3x): hours at tt/ss/ff on both views, beyond CI's hour on 8 cores (make FULL=1)
* (the independent check of the measurement: one corner, both views; the figures at every
* corner come from delay.spice)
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
Vfine2 fn2 0 0
Vfine1 fn1 0 0
Vfine0 fn0 0 0
Va a 0 @VDD@
Xdrv1 a 0 0 vdd vdd ab sky130_fd_sc_hd__inv_2
Xdrv2 ab 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut vdd 0 in b7 b6 b5 b4 b3 b2 b1 b0 fn2 fn1 fn0 out xref dut
Xinv out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
Cly  y 0 @CLOAD@
Clx  xref 0 @CLOAD@
.control
* scalars used across analyses are declared before the first one (a vector first made after an
* analysis belongs to its plot and is gone at the next)
let kl = 0
let kk = 0
set wr_singlescale
set wr_vecnames
* the pulse: IN low for half a period of the highest brief frequency, from 1 ns
let hmin = 1
foreach f @FREQS@
  let h = 0.5/$f
  if h < hmin
    let hmin = h
  end
end
let ta = 1n
let tb = 1n + 50p
let tc = 1n + hmin
let td = tc + 50p
alter @va[pwl] = [ 0 @VDD@ $&ta @VDD@ $&tb 0 $&tc 0 $&td @VDD@ ]
* the stop time scales with the code: the tap bound from codes 0 and 8 (a first pair of runs)
let base = 0
let per = 0
foreach code 0 8 @LINE_CODES@
  * Gray bits: bit i of (code xor code/2)
  let x = $code
  let y = floor($code/2)
  foreach i 0 1 2 3 4 5 6 7
    let bx = floor(x/(2^$i)) % 2
    let by = floor(y/(2^$i)) % 2
    let gi = (bx + by) % 2
    let vv = gi*@VDD@
    alter vb$i dc = $&vv
  end
  if per > 0
    let tstop = td + 1.25*(base + $code*per) + 1.5n
  else
    let tstop = td + 3n + ($code + 1)*350p
  end
  tran 1p $&tstop 0 @STEP@
  if ($code % 8) = 7
    let kn = $code
    set kns = "$&kn"
    if $code = 255
      wrdata edge_c{$code}.txt v(in) v(out) v(xref) v(y) v(xdut.xw.t$kns) v(xdut.xw.t7)
    else
      wrdata edge_c{$code}.txt v(in) v(out) v(xref) v(y) v(xdut.xw.t$kns)
    end
  else
    wrdata edge_c{$code}.txt v(in) v(out) v(xref) v(y)
  end
  * the stop-time estimate only (not a figure): 50 % of OUT's last edge
  meas tran tlast WHEN v(out)=@VDD@/2 RISE=1
  if $code = 0
    let base = tlast - td
  end
  if $code = 8
    let per = (tlast - td - base)/8
  end
end
* the 160 MHz lock code k (delay half that period) from codes 0 and 8: k and k+1, for the nominal
* figures the Monte Carlo's means are checked against (pwx: PW(OUT) - PW(XREF); step_lock)
let kl = floor((0.5/160e6 - base)/per + 0.5)
foreach dk 0 1
  let kk = kl + $dk
  let y = floor(kk/2)
  foreach i 0 1 2 3 4 5 6 7
    let bx = floor(kk/(2^$i)) % 2
    let by = floor(y/(2^$i)) % 2
    let gi = (bx + by) % 2
    let vv = gi*@VDD@
    alter vb$i dc = $&vv
  end
  let tstop = td + 1.25*(base + kk*per) + 1.5n
  tran 1p $&tstop 0 @STEP@
  wrdata edge_k{$dk}.txt v(in) v(out) v(xref)
end
echo "code_lock	$&kl" >> meas.txt
* the fine stage at coarse code 0
foreach i 0 1 2 3 4 5 6 7
  alter vb$i dc = 0
end
let tstop = td + 2*base + 1.5n
foreach fc 1 2 3 4 5 6 7
  foreach i 0 1 2
    let bi = floor($fc/(2^$i)) % 2
    let vv = bi*@VDD@
    alter vfine$i dc = $&vv
  end
  tran 1p $&tstop 0 @STEP@
  wrdata edge_f{$fc}.txt v(in) v(out)
end
quit
.endc
.end
