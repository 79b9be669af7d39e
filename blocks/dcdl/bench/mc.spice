* dcdl Monte Carlo (device mismatch, <model>_mm) at the 160 MHz lock code k (delay half a 160 MHz
* period; kc from a first run at codes 0 and 31 of draw 1): per draw the delay of each edge at kc and
* k+1 (the step there), and the pulse-width change of OUT against X_ref (line.pw_mc: what the
* corrector's duty sees, the selector copy's own change taken out).
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: tt
* DEFER: the whole 4,084-transistor line at a 5 ps step costs 15-25 s of one core per simulated ns (measured; extracted about 3x): hours at tt/ss/ff on both views, beyond CI's hour on 8 cores (make FULL=1)
* MC: 1
* @NMC@ runs from seed @SEED@ (setseed once, mc_source between draws: repeatable).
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
* one low pulse of half a 160 MHz period (IN parked high)
Vclk clk 0 pulse(@VDD@ 0 1n 50p 50p 3.075n 1u)
Xd1  clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xd2  clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut vdd 0 in g7 g6 g5 g4 g3 g2 g1 g0 f2 f1 f0 out xref dut
Cl   out 0 @CLOAD@
Cx   xref 0 @CLOAD@
.control
setseed @SEED@
* scalars used across analyses are declared before the first one (a vector first made after an
* analysis belongs to its plot and is gone at the next)
let d0v = 0
let d1v = 0
let tstop = 0
let kk = 0
let g = 0
let vv = 0
let tdf = 0
let tdr = 0
let pw = 0
let vm = @VDD@/2
let run = 1
let kc = -1
while run <= @NMC@
  mc_source
  set r = "$&run"
  if kc < 0
    * the lock code, from draw 1 at codes 0 and 31 (Gray 10000: CODE[4] alone)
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
    let kc = floor((3.125n - d0v)/((d1v - d0v)/31) + 0.5)
    echo "code_lock	$&kc" >> meas.txt
    let tstop = 1n + 3.125n + 1.5*3.125n + 1n
  end
  foreach dk 0 1
    let kk = kc + $dk
    let g = floor(kk/128) % 2
    let vv = g*@VDD@
    alter vg7 dc = $&vv
    let g = (floor(kk/64) + floor(kk/128)) % 2
    let vv = g*@VDD@
    alter vg6 dc = $&vv
    let g = (floor(kk/32) + floor(kk/64)) % 2
    let vv = g*@VDD@
    alter vg5 dc = $&vv
    let g = (floor(kk/16) + floor(kk/32)) % 2
    let vv = g*@VDD@
    alter vg4 dc = $&vv
    let g = (floor(kk/8) + floor(kk/16)) % 2
    let vv = g*@VDD@
    alter vg3 dc = $&vv
    let g = (floor(kk/4) + floor(kk/8)) % 2
    let vv = g*@VDD@
    alter vg2 dc = $&vv
    let g = (floor(kk/2) + floor(kk/4)) % 2
    let vv = g*@VDD@
    alter vg1 dc = $&vv
    let g = (kk + floor(kk/2)) % 2
    let vv = g*@VDD@
    alter vg0 dc = $&vv
    tran 1p $&tstop 0 @STEP@
    meas tran tif WHEN v(in)=vm FALL=1
    meas tran tir WHEN v(in)=vm RISE=1
    meas tran tof WHEN v(out)=vm FALL=1
    meas tran tor WHEN v(out)=vm RISE=1
    let tdf = (tof - tif)*1e12
    let tdr = (tor - tir)*1e12
    echo "tdf@mc{$r}_d{$dk}	$&tdf" >> meas.txt
    echo "tdr@mc{$r}_d{$dk}	$&tdr" >> meas.txt
    if $dk = 0
      meas tran txf WHEN v(xref)=vm FALL=1
      meas tran txr WHEN v(xref)=vm RISE=1
      let pw = ((tor - tof) - (txr - txf))*1e12
      echo "pw@mc{$r}	$&pw" >> meas.txt
    end
  end
  let run = run + 1
end
quit
.endc
.end
