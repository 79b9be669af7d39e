* dcdl probe: the line's own timing, from which the stimulus scripts of the delay, power and mc
* benches (bench/pulses.tcl) place their pulse trains.  Nominal model section (never Monte Carlo),
* one run per corner and view (flow/sim.tcl phase=probe).  IN is parked high; one low pulse of a
* quarter of a 160 MHz period at code 0, fine 0: clk -> IN, IN -> taps 0 and 15, IN -> OUT of each
* edge; then, once the pulse has left OUT, every CODE bit changes at once (code 0 -> Gray 11111111)
* (the step 170: groups 0..22 run) and each select line S0..S7, SB0..SB7 and the first and last group
* enables that open (GE2, GE22) are timed from that change (6.5 ns allowed: on the extracted line at
* ss the rising select lines of levels 6 and 5 took 4.8 and 3.7 ns, their complements 1.2 ns).
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu
Vdd  vdd 0 @VDD@
Vg7 g7 0 pwl(0 0 5n 0 5.05n @VDD@)
Vg6 g6 0 pwl(0 0 5n 0 5.05n @VDD@)
Vg5 g5 0 pwl(0 0 5n 0 5.05n @VDD@)
Vg4 g4 0 pwl(0 0 5n 0 5.05n @VDD@)
Vg3 g3 0 pwl(0 0 5n 0 5.05n @VDD@)
Vg2 g2 0 pwl(0 0 5n 0 5.05n @VDD@)
Vg1 g1 0 pwl(0 0 5n 0 5.05n @VDD@)
Vg0 g0 0 pwl(0 0 5n 0 5.05n @VDD@)
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0
Vclk clk 0 pwl(0 @VDD@ 0.3n @VDD@ 0.35n 0 1.8625n 0 1.9125n @VDD@)
Xd1  clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
Xd2  clkb 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut vdd 0 in g7 g6 g5 g4 g3 g2 g1 g0 f2 f1 f0 out xref dut
Xy   out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
Cy   y 0 @CLOAD@
Cx   xref 0 @CLOAD@
.control
let vm = @VDD@/2
save v(clk) v(in) v(out) v(xref) v(g7) v(xdut.xw.xo0.t0) v(xdut.xw.t15) v(xdut.xw.s0) v(xdut.xw.sb0) v(xdut.xw.s1) v(xdut.xw.sb1) v(xdut.xw.s2) v(xdut.xw.sb2) v(xdut.xw.s3) v(xdut.xw.sb3) v(xdut.xw.s4) v(xdut.xw.sb4) v(xdut.xw.s5) v(xdut.xw.sb5) v(xdut.xw.s6) v(xdut.xw.sb6) v(xdut.xw.s7) v(xdut.xw.sb7) v(xdut.xw.ge2) v(xdut.xw.ge22)
tran 1p 11.5n 0 @STEP@
meas tran tclk WHEN v(clk)=vm FALL=1
meas tran tin_f WHEN v(in)=vm FALL=1
meas tran tin_r WHEN v(in)=vm RISE=1
meas tran tout_f WHEN v(out)=vm FALL=1
meas tran tout_r WHEN v(out)=vm RISE=1
meas tran tt0_f WHEN v(xdut.xw.xo0.t0)=vm FALL=1
meas tran tt0_r WHEN v(xdut.xw.xo0.t0)=vm RISE=1
meas tran tt15_f WHEN v(xdut.xw.t15)=vm FALL=1
meas tran tt15_r WHEN v(xdut.xw.t15)=vm RISE=1
meas tran tsw WHEN v(g7)=vm RISE=1
* the select lines: whichever way each goes, its crossing after the change
meas tran ts0 WHEN v(xdut.xw.s0)=vm CROSS=1 TD=4.5n
meas tran tsb0 WHEN v(xdut.xw.sb0)=vm CROSS=1 TD=4.5n
meas tran ts1 WHEN v(xdut.xw.s1)=vm CROSS=1 TD=4.5n
meas tran tsb1 WHEN v(xdut.xw.sb1)=vm CROSS=1 TD=4.5n
meas tran ts2 WHEN v(xdut.xw.s2)=vm CROSS=1 TD=4.5n
meas tran tsb2 WHEN v(xdut.xw.sb2)=vm CROSS=1 TD=4.5n
meas tran ts3 WHEN v(xdut.xw.s3)=vm CROSS=1 TD=4.5n
meas tran tsb3 WHEN v(xdut.xw.sb3)=vm CROSS=1 TD=4.5n
meas tran ts4 WHEN v(xdut.xw.s4)=vm CROSS=1 TD=4.5n
meas tran tsb4 WHEN v(xdut.xw.sb4)=vm CROSS=1 TD=4.5n
meas tran ts5 WHEN v(xdut.xw.s5)=vm CROSS=1 TD=4.5n
meas tran tsb5 WHEN v(xdut.xw.sb5)=vm CROSS=1 TD=4.5n
meas tran ts6 WHEN v(xdut.xw.s6)=vm CROSS=1 TD=4.5n
meas tran tsb6 WHEN v(xdut.xw.sb6)=vm CROSS=1 TD=4.5n
meas tran ts7 WHEN v(xdut.xw.s7)=vm CROSS=1 TD=4.5n
meas tran tsb7 WHEN v(xdut.xw.sb7)=vm CROSS=1 TD=4.5n
meas tran tge2 WHEN v(xdut.xw.ge2)=vm RISE=1 TD=4.5n
meas tran tge22 WHEN v(xdut.xw.ge22)=vm RISE=1 TD=4.5n
* the pulse must have left OUT before the change (else the line is slower than this probe allows)
let late = tout_r - 4.9n
echo "tclk	$&tclk" > probe.txt
echo "tin_f	$&tin_f" >> probe.txt
echo "tin_r	$&tin_r" >> probe.txt
echo "tout_f	$&tout_f" >> probe.txt
echo "tout_r	$&tout_r" >> probe.txt
echo "tt0_f	$&tt0_f" >> probe.txt
echo "tt0_r	$&tt0_r" >> probe.txt
echo "tt15_f	$&tt15_f" >> probe.txt
echo "tt15_r	$&tt15_r" >> probe.txt
echo "tsw	$&tsw" >> probe.txt
echo "ts0	$&ts0" >> probe.txt
echo "tsb0	$&tsb0" >> probe.txt
echo "ts1	$&ts1" >> probe.txt
echo "tsb1	$&tsb1" >> probe.txt
echo "ts2	$&ts2" >> probe.txt
echo "tsb2	$&tsb2" >> probe.txt
echo "ts3	$&ts3" >> probe.txt
echo "tsb3	$&tsb3" >> probe.txt
echo "ts4	$&ts4" >> probe.txt
echo "tsb4	$&tsb4" >> probe.txt
echo "ts5	$&ts5" >> probe.txt
echo "tsb5	$&tsb5" >> probe.txt
echo "ts6	$&ts6" >> probe.txt
echo "tsb6	$&tsb6" >> probe.txt
echo "ts7	$&ts7" >> probe.txt
echo "tsb7	$&tsb7" >> probe.txt
echo "tge2	$&tge2" >> probe.txt
echo "tge22	$&tge22" >> probe.txt
echo "late	$&late" >> probe.txt
quit
.endc
.end
