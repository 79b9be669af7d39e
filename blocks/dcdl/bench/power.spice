* dcdl power bench: the line's VDD current (its own supply, apart from the input drivers).
* Running: one low pulse at the 100 MHz lock code (the code whose delay is half that period, from the
* probe delay.probe.sp; make long adds the 160 and 40 MHz lock codes, each pulse on its own, none
* overlapping: power.stim.tcl).  The charge a pulse draws above the parked line's leakage is what one
* clock period draws at that code (a period is one pulse through the line, whatever the duty), so
* the current at f is f x charge + leakage.  line.idd holds the 100 MHz one (key idd).
* Asleep: IN parked high at codes 255 and 0 (the retained code can be any), the current settled
* after the train (below).
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: short
* PROBE: delay
* STEP: 7.5p as the delay bench (its STEP line)
* PROBES: xo{0:31}.T{0:6} T{7:255:8} S{0:7} SB{0:7}
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu
Vdd  vdd 0 @VDD@
@STIM@
Xd1  clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xd2  clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
* the line's own supply, apart from the input drivers
Vmeas vdd vdut 0
Xdut vdut 0 in g7 g6 g5 g4 g3 g2 g1 g0 f2 f1 f0 out xref dut
Cl   out 0 @CLOAD@
Cx   xref 0 @CLOAD@
.control
let vm = @VDD@/2
set wr_singlescale
set wr_vecnames
@SAVE@
tran 1p @TSTOP@ 0 @STEP@
@MEAS@
* asleep, IN parked high: the current settled at codes 255 and 0, then at the first code (the
* leakage the charges are read above).  Each run's DC point at t = 0 (its sources constant) is only
* its start: at the default tolerances the extracted line's DC point is off by up to 18 nA (ss, code
* 0: 0.2396 uA, settling within 0.5 ns to 0.2210 uA, the DC point solved at reltol 1e-6, abstol
* 1 fA, vntol 1 nV; solved that tight at ff it fails to converge).  The mean over 1.0-1.5 ns is read,
* and over 0.5-1.0 ns to show it settled (power.measure.tcl).
@PARK255@
tran 1p 1.5n 0 @STEP@
meas tran ist AVG i(vmeas) FROM=1n TO=1.5n
meas tran ist0 AVG i(vmeas) FROM=0.5n TO=1n
echo "istat@c255	$&ist" >> meas.txt
echo "istat_early@c255	$&ist0" >> meas.txt
@PARK0@
tran 1p 1.5n 0 @STEP@
meas tran ist AVG i(vmeas) FROM=1n TO=1.5n
meas tran ist0 AVG i(vmeas) FROM=0.5n TO=1n
echo "istat@c0	$&ist" >> meas.txt
echo "istat_early@c0	$&ist0" >> meas.txt
@PARKINIT@
tran 1p 1.5n 0 @STEP@
meas tran ist AVG i(vmeas) FROM=1n TO=1.5n
meas tran ist0 AVG i(vmeas) FROM=0.5n TO=1n
echo "ileak	$&ist" >> meas.txt
echo "ileak_early	$&ist0" >> meas.txt
quit
.endc
.end
