* dcdl_slice supply bench: VDD current with a clock at @FPOWER@ Hz on IN (the current a tap
* and the selector path draw, for the line's current budget) and with IN held low and high
* (sleep leakage, for the sleep budget).  Every tap of the slice toggles at every code (no
* gating inside the slice); code 0 and code 3 differ only in the selected selector path.
* PINS: VDD VSS IN CODE[1] CODE[0] OUT
* CORNERS: short
* Currents averaged over 10 cycles after two settling cycles; OUT loaded with @CLOAD@.
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vdd  vdd 0 @VDD@
Vc0  c0  0 0
Vc1  c1  0 0
Vclk clk 0 0
Xd1  clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xd2  clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
* the slice's own supply is measured apart from the input drivers'
Vmeas vdd vdut 0
Xdut vdut 0 in c1 c0 out dut
Cl   out 0 @CLOAD@
.control
let per = 1/@FPOWER@
let pw = per/2 - 50p
let t0 = 1n + 2*per
let t1 = t0 + 10*per
set t0s = "$&t0"
set t1s = "$&t1"
foreach code 0 3
  let v0 = ($code % 2)*@VDD@
  let v1 = floor($code / 2)*@VDD@
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter @vclk[pulse] = [ 0 @VDD@ 1n 50p 50p $&pw $&per ]
  tran 1p $t1s 0 @STEP@
  meas tran iavg AVG i(vmeas) FROM=$t0s TO=$t1s
  let idd = iavg*1e6
  echo "idd@c{$code}	$&idd" >> meas.txt
  * sleep: the clock stopped low (istat_lo), then high (istat_hi); IN follows the clock
  alter vclk dc = 0
  op
  let istat = i(vmeas)*1e6
  echo "istat_lo@c{$code}	$&istat" >> meas.txt
  alter vclk dc = @VDD@
  op
  let istat = i(vmeas)*1e6
  echo "istat_hi@c{$code}	$&istat" >> meas.txt
end
quit
.endc
.end
