* dcdl independent glitch deck (against glitch.spice), tt: the same moves (127 <-> 128, 15 <-> 16,
* and 255 -> 0 -> 255 on a line settled high), but judged against reference runs: each move is
* simulated three times - at the old code, at the new code, and with the switches - and every OUT
* crossing of the switching run must be a crossing of one of the two references (glitch_i.measure.tcl).
* The switch falls T/4 + T/8 after the estimated edge at the tap (inside the window, off its centre).
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: tt
* DEFER: the whole 4,084-transistor line at a 5 ps step costs 15-25 s of one core per simulated ns (measured; extracted about 3x): hours at tt/ss/ff on both views, beyond CI's hour on 8 cores (make FULL=1)
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vsup vdd 0 @VDD@
Vq7 q7 0 pwl(0 0 1 0)
Vq6 q6 0 0
Vq5 q5 0 0
Vq4 q4 0 pwl(0 0 1 0)
Vq3 q3 0 0
Vq2 q2 0 0
Vq1 q1 0 0
Vq0 q0 0 0
* the stimulus: a free-running clock (the tracking moves) or a two-burst pwl (the wake), picked by a
* DC level - a bench-side source, no part of the line
Vpa ca 0 pulse(@VDD@ 0 1n 40p 40p 3n 6n)
Vpw cb 0 pwl(0 @VDD@ 1 @VDD@)
Vpk k 0 0
Ba a 0 V = v(k) > 0.5 ? v(cb) : v(ca)
Xdrv1 a 0 0 vdd vdd ab sky130_fd_sc_hd__inv_2
Xdrv2 ab 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut vdd 0 in q7 q6 q5 q4 q3 q2 q1 q0 0 0 0 out xref dut
Clo  out 0 @CLOAD@
Clx  xref 0 @CLOAD@
.control
* scalars used across analyses are declared before the first one (a vector first made after an
* analysis belongs to its plot and is gone at the next)
let tp = 0
let tav = 0
let hw = 0
let w1 = 0
let w2 = 0
let w3 = 0
let w4 = 0
let w5 = 0
let w6 = 0
let d0 = 0
let tsa = 0
let tsb = 0
let tend = 0
let tsa2 = 0
let tsb2 = 0
let tq = 0
let j = 0
let u1 = 0
let u2 = 0
let k1 = 0
let k2 = 0
let tend0 = 0
let k1b = 0
let k2b = 0
set wr_singlescale
set wr_vecnames
let fx = 0
foreach f @FREQS@
  if $f > fx
    let fx = $f
  end
end
let T = 1/fx
* the tap: code 0 and code 31 (Gray 00010000), one low pulse
alter vpk dc = 1
alter @vpw[pwl] = [ 0 @VDD@ 1n @VDD@ 1.05n 0 4n 0 4.05n @VDD@ ]
alter @vq4[pwl] = [ 0 0 1 0 ]
tran 1p 16n 0 @STEP@
meas tran ta WHEN v(out)=@VDD@/2 FALL=1
let tav = ta
alter @vq4[pwl] = [ 0 @VDD@ 1 @VDD@ ]
tran 1p 16n 0 @STEP@
meas tran tb WHEN v(out)=@VDD@/2 FALL=1
let tp = (tb - tav)/31
let d0 = tav - 1n
* the clock from 1 ns (IN low first), free-running
let hw = T/2 - 40p
alter @vpa[pulse] = [ @VDD@ 0 1n 40p 40p $&hw $&T ]
alter vpk dc = 0
foreach tr 127 15
  if $tr = 127
    alter vq6 dc = @VDD@
    alter vq3 dc = 0
  else
    alter vq6 dc = 0
    alter vq3 dc = @VDD@
  end
  * (ngspice substitutes no variable inside @source[param]: each pin by its name)
  alter @vq7[pwl] = [ 0 0 1 0 ]
  alter @vq4[pwl] = [ 0 0 1 0 ]
  * the 4th IN edge (the 2nd fall) at tap tr's output, then + T/4 + T/8
  let tsa = 1n + T + ($tr + 1)*tp + T/4 + T/8
  let tsb = tsa + 2*T
  let tend = tsb + 3*T + d0 + 2*tp
  tran 1p $&tend 0 @STEP@
  wrdata gi_t{$tr}_old.txt v(in) v(out)
  if $tr = 127
    alter @vq7[pwl] = [ 0 @VDD@ 1 @VDD@ ]
  else
    alter @vq4[pwl] = [ 0 @VDD@ 1 @VDD@ ]
  end
  tran 1p $&tend 0 @STEP@
  wrdata gi_t{$tr}_new.txt v(in) v(out)
  let tsa2 = tsa + 20p
  let tsb2 = tsb + 20p
  if $tr = 127
    alter @vq7[pwl] = [ 0 0 $&tsa 0 $&tsa2 @VDD@ $&tsb @VDD@ $&tsb2 0 ]
  else
    alter @vq4[pwl] = [ 0 0 $&tsa 0 $&tsa2 @VDD@ $&tsb @VDD@ $&tsb2 0 ]
  end
  tran 1p $&tend 0 @STEP@
  wrdata gi_t{$tr}_sw.txt v(in) v(out)
end
* wake: the line settled high; codes 0 and 255 differ in CODE[7] alone
alter vq6 dc = 0
alter vq3 dc = 0
alter @vq4[pwl] = [ 0 0 1 0 ]
* burst 1 at 3 ns, burst 2 at 3 ns + 12 T (two periods each), switches at 1 ns and 3 ns + 6 T
let u1 = 3n
let u2 = 3n + 12*T
let k1 = 1n
let k2 = 3n + 6*T
let w1 = u1 + 40p
let w2 = u1 + T/2
let w3 = w2 + 40p
let w4 = u2 + 40p
let w5 = u2 + T/2
let w6 = w5 + 40p
alter @vpw[pwl] = [ 0 @VDD@ $&u1 @VDD@ $&w1 0 $&w2 0 $&w3 @VDD@ $&u2 @VDD@ $&w4 0 $&w5 0 $&w6 @VDD@ ]
alter vpk dc = 1
let tend = u2 + T + d0 + 260*tp + 1n
alter @vq7[pwl] = [ 0 0 1 0 ]
let tend0 = u2 - 1n
tran 1p $&tend0 0 @STEP@
wrdata gi_wake_old.txt v(in) v(out)
alter @vq7[pwl] = [ 0 @VDD@ 1 @VDD@ ]
tran 1p $&tend 0 @STEP@
wrdata gi_wake_new.txt v(in) v(out)
let k1b = k1 + 20p
let k2b = k2 + 20p
alter @vq7[pwl] = [ 0 @VDD@ $&k1 @VDD@ $&k1b 0 $&k2 0 $&k2b @VDD@ ]
tran 1p $&tend 0 @STEP@
wrdata gi_wake_sw.txt v(in) v(out)
echo "sw_a@wake	$&k1" >> meas.txt
echo "sw_b@wake	$&k2" >> meas.txt
echo "tap_est	$&tp" >> meas.txt
quit
.endc
.end
