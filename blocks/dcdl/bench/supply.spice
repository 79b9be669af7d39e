* dcdl independent supply deck (against power.spice), written apart from it: IN a real 50 % clock at
* @FPOWER@ Hz for two periods at the @FPOWER@ Hz lock code (from the probe, supply.stim.tcl: not the
* power bench's arithmetic), the line's VDD current averaged over the second period (steady state:
* every edge of the first one has left the line); asleep, a 2 ns transient at codes 0 and 255 with IN
* parked high, the current read at its end, and 1 ns before it: the two must agree (settled; a run's
* DC point at t = 0 solved to the default tolerances is off by up to 18 nA on the extracted line at
* ss, and relaxes within 0.5 ns).  At every corner, both views (24.5 ns a run).
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* PROBE: delay
* STEP: 7.5p as the delay bench (its STEP line)
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu
Vsup vdd 0 @VDD@
@STIM@
Vfine2 fn2 0 0
Vfine1 fn1 0 0
Vfine0 fn0 0 0
Xdrv1 clk 0 0 vdd vdd ab sky130_fd_sc_hd__inv_2
Xdrv2 ab 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Vsense vdd vline 0
Xdut vline 0 in b7 b6 b5 b4 b3 b2 b1 b0 fn2 fn1 fn0 out xref dut
Clo  out 0 @CLOAD@
Clx  xref 0 @CLOAD@
.control
save i(vsense) v(in) v(out)
tran 1p @TSTOP@ 0 @STEP@
meas tran iavg AVG i(vsense) FROM=@T1@ TO=@T2@
let idd = iavg*1e6
echo "idd	$&idd" >> meas.txt
@LOCK@
* asleep, IN parked high, at codes 0 and 255
@SLEEP1@
tran 1p 2n 0 @STEP@
meas tran ist FIND i(vsense) AT=1.99n
meas tran ist1 FIND i(vsense) AT=1n
let istat = ist*1e6
let istat1 = ist1*1e6
echo "istat@c@CODE1@	$&istat" >> meas.txt
echo "istat1ns@c@CODE1@	$&istat1" >> meas.txt
@SLEEP2@
tran 1p 2n 0 @STEP@
meas tran ist FIND i(vsense) AT=1.99n
meas tran ist1 FIND i(vsense) AT=1n
let istat = ist*1e6
let istat1 = ist1*1e6
echo "istat@c@CODE2@	$&istat" >> meas.txt
echo "istat1ns@c@CODE2@	$&istat1" >> meas.txt
quit
.endc
.end
