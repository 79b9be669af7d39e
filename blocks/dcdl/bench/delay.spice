* dcdl delay bench: IN->OUT delay of each edge at each code of @LINE_CODES@ (spec/conditions.tsv
* line_codes: CI a subset with both ends and every power-of-two boundary, make long all 256),
* the fine stage's eight codes at coarse code 0, X_ref and Y (= an inverter on OUT) for line.ins.
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: short
* DEFER: the whole 4,084-transistor line at a 5 ps step costs 15-25 s of one core per simulated ns (measured; extracted about 3x): hours at tt/ss/ff on both views, beyond CI's hour on 8 cores (make FULL=1)
* IN is parked high (the line's sleep level); one low pulse of half the highest brief frequency's
* period, shaped by two kit inverters, enters at 1 ns.  CODE is the Gray code of the step.  Each
* code is its own transient (DC start), stopped once the pulse has left OUT: the stop time comes
* from codes 0 and 16, run first.  delay.measure.tcl turns the delays into the line's figures.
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
Vclk clk 0 pwl(0 @VDD@ 1n @VDD@ 1.05n 0 4.125n 0 4.175n @VDD@)
Xd1  clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xd2  clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut vdd 0 in g7 g6 g5 g4 g3 g2 g1 g0 f2 f1 f0 out xref dut
* Y: the inverter after the line (the corrector's Y), loaded like the detectors' inputs
Xy   out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
Cy   y 0 @CLOAD@
Cx   xref 0 @CLOAD@
.control
let vm = @VDD@/2
let fmax = 0
foreach f @FREQS@
  if $f > fmax
    let fmax = $f
  end
end
* the pulse: half a period of the highest frequency, low (IN parked high)
let pw = 0.5/fmax
let tf0 = 1n
let tf1 = 1.05n
let tr0 = 1n + pw
let tr1 = tr0 + 50p
alter @vclk[pwl] = [ 0 @VDD@ $&tf0 @VDD@ $&tf1 0 $&tr0 0 $&tr1 @VDD@ ]
let d0 = 0
let tapest = 0
foreach code 0 16 @LINE_CODES@
  * Gray code of the step: g7 = b7, g<i> = b<i> xor b<i+1>
  let g = floor($code/128) % 2
  let vv = g*@VDD@
  alter vg7 dc = $&vv
  let g = (floor($code/64) + floor($code/128)) % 2
  let vv = g*@VDD@
  alter vg6 dc = $&vv
  let g = (floor($code/32) + floor($code/64)) % 2
  let vv = g*@VDD@
  alter vg5 dc = $&vv
  let g = (floor($code/16) + floor($code/32)) % 2
  let vv = g*@VDD@
  alter vg4 dc = $&vv
  let g = (floor($code/8) + floor($code/16)) % 2
  let vv = g*@VDD@
  alter vg3 dc = $&vv
  let g = (floor($code/4) + floor($code/8)) % 2
  let vv = g*@VDD@
  alter vg2 dc = $&vv
  let g = (floor($code/2) + floor($code/4)) % 2
  let vv = g*@VDD@
  alter vg1 dc = $&vv
  let g = ($code + floor($code/2)) % 2
  let vv = g*@VDD@
  alter vg0 dc = $&vv
  * stop: the pulse out of OUT with margin (codes 0 and 16 first, with a generous bound)
  if tapest > 0
    let tstop = tr1 + 1.2*(d0 + $code*tapest) + 1n
  else
    let tstop = tr1 + 2n + ($code + 1)*400p
  end
  tran 1p $&tstop 0 @STEP@
  meas tran tif WHEN v(in)=vm FALL=1
  meas tran tir WHEN v(in)=vm RISE=1
  meas tran tof WHEN v(out)=vm FALL=1
  meas tran tor WHEN v(out)=vm RISE=1
  let tdf = (tof - tif)*1e12
  let tdr = (tor - tir)*1e12
  echo "tdf@c{$code}	$&tdf" >> meas.txt
  echo "tdr@c{$code}	$&tdr" >> meas.txt
  if $code = 0
    let d0 = 0.5*(tof - tif + tor - tir)
    * line.ins: Y (inverted OUT) against X_ref, for each edge of X
    meas tran txf WHEN v(xref)=vm FALL=1
    meas tran txr WHEN v(xref)=vm RISE=1
    meas tran tyr WHEN v(y)=vm RISE=1
    meas tran tyf WHEN v(y)=vm FALL=1
    let insf = (tyr - txf)*1e9
    let insr = (tyf - txr)*1e9
    echo "ins@f	$&insf" >> meas.txt
    echo "ins@r	$&insr" >> meas.txt
    let pwi = (tir - tif)*1e12
    echo "pwin	$&pwi" >> meas.txt
  end
  if $code = 16
    let tapest = (0.5*(tof - tif + tor - tir) - d0)/16
  end
  * the output of the last tap of an 8-tap group is a line-level net t<k>: its pulse width,
  * against OUT's, is the selector's pulse-width change at this code (line.dpw_sel)
  if ($code % 8) = 7
    let kn = $code
    set kns = "$&kn"
    meas tran tnf WHEN v(xdut.xw.t$kns)=vm FALL=1
    meas tran tnr WHEN v(xdut.xw.t$kns)=vm RISE=1
    let pwn = (tnr - tnf)*1e12
    echo "pwn@c{$code}	$&pwn" >> meas.txt
    echo "tnf@c{$code}	$&tnf" >> meas.txt
    echo "tnr@c{$code}	$&tnr" >> meas.txt
    if $code = 255
      meas tran tmf WHEN v(xdut.xw.t7)=vm FALL=1
      meas tran tmr WHEN v(xdut.xw.t7)=vm RISE=1
      let pwm = (tmr - tmf)*1e12
      echo "pwn@c7l	$&pwm" >> meas.txt
      echo "tnf@c7l	$&tmf" >> meas.txt
      echo "tnr@c7l	$&tmr" >> meas.txt
    end
  end
end
* the fine stage at coarse code 0
foreach v vg7 vg6 vg5 vg4 vg3 vg2 vg1 vg0
  alter $v dc = 0
end
let tstop = tr1 + 2*d0 + 1n
foreach fc 1 2 3 4 5 6 7
  let b = $fc % 2
  let vv = b*@VDD@
  alter vf0 dc = $&vv
  let b = floor($fc/2) % 2
  let vv = b*@VDD@
  alter vf1 dc = $&vv
  let b = floor($fc/4) % 2
  let vv = b*@VDD@
  alter vf2 dc = $&vv
  tran 1p $&tstop 0 @STEP@
  meas tran tif WHEN v(in)=vm FALL=1
  meas tran tir WHEN v(in)=vm RISE=1
  meas tran tof WHEN v(out)=vm FALL=1
  meas tran tor WHEN v(out)=vm RISE=1
  let tdf = (tof - tif)*1e12
  let tdr = (tor - tir)*1e12
  echo "tdf@f{$fc}	$&tdf" >> meas.txt
  echo "tdr@f{$fc}	$&tdr" >> meas.txt
end
quit
.endc
.end
