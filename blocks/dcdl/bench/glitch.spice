* dcdl glitch bench (line.glitch): code changes made in the quiet window never put a runt, an
* extra or a lost edge on OUT.  IN is a 50 % clock at the highest brief frequency, gated by the
* bench (parked high between bursts).  Runs:
*  t127: code 127; in the middle of the window with no edge between taps 127 and 128 (the 3rd
*        edge at net t127, the output of tap 127, + T/4) the code goes to 128 (Gray: CODE[7]
*        alone), two periods later back to 127 in the same kind of window;
*  t15:  the same for 15 -> 16 -> 15 (CODE[4] alone), the window at net t15;
*  wake: code 255, IN parked high (the line settled at its sleep level): 255 -> 0 (CODE[7]), two
*        clock periods, IN parked high until the line has settled, 0 -> 255, two periods again.
* The switch times come from the tap estimated at codes 0 and 31 (run first); glitch.measure.tcl
* checks from the tap-output net that each switch did fall in its window, then pairs every OUT
* crossing with its IN crossing in order: each delay must be the old or the new code's (one switch
* each way), and OUT must reach the rails between crossings.
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: short
* DEFER: the whole 4,084-transistor line at a 5 ps step costs 15-25 s of one core per simulated ns (measured; extracted about 3x): hours at tt/ss/ff on both views, beyond CI's hour on 8 cores (make FULL=1)
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vdd  vdd 0 @VDD@
Vg7 g7 0 pwl(0 0 1 0)
Vg6 g6 0 0
Vg5 g5 0 0
Vg4 g4 0 pwl(0 0 1 0)
Vg3 g3 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vg0 g0 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0
* the clock and the bench's burst gate (a source-level stimulus: IN = clock while en, else high)
Vcp  cp 0 pulse(@VDD@ 0 1n 50p 50p 3n 6n)
Ven  en 0 pwl(0 @VDD@ 1 @VDD@)
Bclk clk 0 V = v(en) > @VDD@/2 ? v(cp) : @VDD@
Xd1  clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xd2  clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut vdd 0 in g7 g6 g5 g4 g3 g2 g1 g0 f2 f1 f0 out xref dut
Cl   out 0 @CLOAD@
Cx   xref 0 @CLOAD@
.control
* scalars used across analyses are declared before the first one (a vector first made after an
* analysis belongs to its plot and is gone at the next)
let d0v = 0
let d1v = 0
let tap = 0
let tarr = 0
let tsw1 = 0
let tsw2 = 0
let tsw1b = 0
let tsw2b = 0
let tstop = 0
let kn = 0
let t1 = 0
let c1 = 0
let e1 = 0
let e1b = 0
let e2 = 0
let e2b = 0
let t2 = 0
let t2b = 0
let c2 = 0
let e3 = 0
let e3b = 0
let e4 = 0
let e4b = 0
let t1b = 0
set wr_singlescale
set wr_vecnames
let vm = @VDD@/2
let fmax = 0
foreach f @FREQS@
  if $f > fmax
    let fmax = $f
  end
end
let per = 1/fmax
let pw = per/2 - 50p
* ---- the tap, from codes 0 and 31 (Gray 10000: CODE[4] alone), one low pulse
alter @vcp[pulse] = [ @VDD@ 0 1n 50p 50p 3n 1u ]
foreach code 0 31
  alter @vg4[pwl] = [ 0 0 1 0 ]
  if $code = 31
    alter @vg4[pwl] = [ 0 @VDD@ 1 @VDD@ ]
  end
  tran 1p 16n 0 @STEP@
  meas tran tif WHEN v(in)=vm FALL=1
  meas tran tof WHEN v(out)=vm FALL=1
  meas tran tir WHEN v(in)=vm RISE=1
  meas tran tor WHEN v(out)=vm RISE=1
  if $code = 0
    let d0v = 0.5*(tof - tif + tor - tir)
  else
    let d1v = 0.5*(tof - tif + tor - tir)
  end
end
let tap = (d1v - d0v)/31
echo "tap_est	$&tap" >> meas.txt
alter @vcp[pulse] = [ @VDD@ 0 1n 50p 50p $&pw $&per ]
* ---- tracking moves
foreach tr 127 15
  * 127 = Gray 01000000, 128 = 11000000 (CODE[7] moves); 15 = 00001000, 16 = 00011000 (CODE[4])
  if $tr = 127
    alter vg6 dc = @VDD@
    alter vg3 dc = 0
  else
    alter vg6 dc = 0
    alter vg3 dc = @VDD@
  end
  * (ngspice substitutes no variable inside @source[param]: each pin by its name)
  alter @vg7[pwl] = [ 0 0 1 0 ]
  alter @vg4[pwl] = [ 0 0 1 0 ]
  * the 3rd edge at tap tr's output: IN's 3rd edge (1 ns + per) + the input drivers and
  * tr+1 taps (about d0 - the selector + (tr+1) taps: the selector taken as d0 - tap)
  let tarr = 1n + per + tap + $tr*tap + 50p
  let tsw1 = tarr + per/4
  let tsw2 = tsw1 + 2*per
  let tsw1b = tsw1 + 30p
  let tsw2b = tsw2 + 30p
  if $tr = 127
    alter @vg7[pwl] = [ 0 0 $&tsw1 0 $&tsw1b @VDD@ $&tsw2 @VDD@ $&tsw2b 0 ]
  else
    alter @vg4[pwl] = [ 0 0 $&tsw1 0 $&tsw1b @VDD@ $&tsw2 @VDD@ $&tsw2b 0 ]
  end
  let tstop = tsw2 + 3*per + d0v + 2*tap
  tran 1p $&tstop 0 @STEP@
  let kn = $tr
  set kns = "$&kn"
  wrdata glitch_t{$tr}.txt v(in) v(out) v(xdut.xw.t$kns)
  echo "tsw1@t{$tr}	$&tsw1" >> meas.txt
  echo "tsw2@t{$tr}	$&tsw2" >> meas.txt
end
* ---- wake: 255 -> 0 and 0 -> 255 with the line settled high (IN parked high)
alter vg6 dc = 0
alter vg3 dc = 0
alter @vg4[pwl] = [ 0 0 1 0 ]
let t1 = 1n
let c1 = 2n
* the burst gate opens and closes while the clock is high (per/4 before a period starts)
let e1 = c1 - per/4
let e1b = e1 + 10p
let e2 = c1 + 2*per - per/4
let e2b = e2 + 10p
* parked until the short codes' taps have settled: 8 periods (>= 16 taps + the selector)
let t2 = c1 + 10*per
let t2b = t2 + 30p
let c2 = t2 + 2*per
let e3 = c2 - per/4
let e3b = e3 + 10p
let e4 = c2 + 2*per - per/4
let e4b = e4 + 10p
let t1b = t1 + 30p
alter @vcp[pulse] = [ @VDD@ 0 $&c1 50p 50p $&pw $&per ]
alter @ven[pwl] = [ 0 0 $&e1 0 $&e1b @VDD@ $&e2 @VDD@ $&e2b 0 $&e3 0 $&e3b @VDD@ $&e4 @VDD@ $&e4b 0 ]
alter @vg7[pwl] = [ 0 @VDD@ $&t1 @VDD@ $&t1b 0 $&t2 0 $&t2b @VDD@ ]
let tstop = c2 + 2*per + d0v + 256*tap + 1n
tran 1p $&tstop 0 @STEP@
wrdata glitch_wake.txt v(in) v(out)
echo "tsw1@wake	$&t1" >> meas.txt
echo "tsw2@wake	$&t2" >> meas.txt
quit
.endc
.end
