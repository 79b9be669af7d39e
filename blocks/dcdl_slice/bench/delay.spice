* dcdl_slice clocked bench: IN->OUT delay of each edge at every code, pulse widths.
* PINS: VDD VSS IN CODE[1] CODE[0] OUT
* CORNERS: short
* PROBES: T{0:3}
* IN is a 50 % clock shaped by two kit inverters (a real slew); OUT loaded with @CLOAD@.
* Delays at the 2nd cycle; delay.measure.tcl turns them into tap, steps and pulse-width change.
* The tap outputs T0..T3 (labelled nets inside the slice) are probed at code 0.
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vdd  vdd 0 @VDD@
Vc0  c0  0 0
Vc1  c1  0 0
Vclk clk 0 pulse(0 @VDD@ 1n 50p 50p 3n 6.25n)
Xd1  clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xd2  clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut vdd 0 in c1 c0 out dut
Cl   out 0 @CLOAD@
.control
let vm = @VDD@/2
foreach f @FREQS@
  let per = 1/$f
  let pw = per/2 - 50p
  alter @vclk[pulse] = [ 0 @VDD@ 1n 50p 50p $&pw $&per ]
  let tstop = 1n + 3*per
  foreach code 0 1 2 3
    let b0 = $code % 2
    let b1 = floor($code / 2)
    let v0 = b0*@VDD@
    let v1 = b1*@VDD@
    alter vc0 dc = $&v0
    alter vc1 dc = $&v1
    tran 1p $&tstop 0 @STEP@
    meas tran tir WHEN v(in)=vm RISE=2
    meas tran tif WHEN v(in)=vm FALL=2
    meas tran tor WHEN v(out)=vm RISE=2
    meas tran tof WHEN v(out)=vm FALL=2
    let tdr = (tor - tir)*1e12
    let tdf = (tof - tif)*1e12
    echo "tdr@c{$code}_f{$f}	$&tdr" >> meas.txt
    echo "tdf@c{$code}_f{$f}	$&tdf" >> meas.txt
    if $code = 0
      * pulse width at each tap output minus the input's (the taps' own distortion)
      meas tran tnr WHEN v(xdut.xw.t0)=vm RISE=2
      meas tran tnf WHEN v(xdut.xw.t0)=vm FALL=2
      let pwt = ((tnf - tnr) - (tif - tir))*1e12
      echo "pwt@t0_f{$f}	$&pwt" >> meas.txt
      meas tran tnr WHEN v(xdut.xw.t1)=vm RISE=2
      meas tran tnf WHEN v(xdut.xw.t1)=vm FALL=2
      let pwt = ((tnf - tnr) - (tif - tir))*1e12
      echo "pwt@t1_f{$f}	$&pwt" >> meas.txt
      meas tran tnr WHEN v(xdut.xw.t2)=vm RISE=2
      meas tran tnf WHEN v(xdut.xw.t2)=vm FALL=2
      let pwt = ((tnf - tnr) - (tif - tir))*1e12
      echo "pwt@t2_f{$f}	$&pwt" >> meas.txt
      meas tran tnr WHEN v(xdut.xw.t3)=vm RISE=2
      meas tran tnf WHEN v(xdut.xw.t3)=vm FALL=2
      let pwt = ((tnf - tnr) - (tif - tir))*1e12
      echo "pwt@t3_f{$f}	$&pwt" >> meas.txt
      let ttap = ((tnr - tir) + (tnf - tif))*1e12
      meas tran tnr WHEN v(xdut.xw.t0)=vm RISE=2
      meas tran tnf WHEN v(xdut.xw.t0)=vm FALL=2
      let ttap = (ttap - ((tnr - tir) + (tnf - tif))*1e12)/6
      echo "tapn@f{$f}	$&ttap" >> meas.txt
    end
  end
end
quit
.endc
.end
