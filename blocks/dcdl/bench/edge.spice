* dcdl independent deck (against delay.spice), written apart from it: the same measured codes and moves,
* placed by its own rule and laid out otherwise (edge.stim.tcl: neither pulses.tcl nor train.tcl), the
* code bits from its own Gray table, every crossing found in Tcl from the wrdata table and every figure
* composed there (edge.measure.tcl), none by meas.  Three parts run in parallel:
*   taps: parked at 255; six segments of the chain (0 32 65 100 149 202 256), segment 0 timed by
*         a pulse from IN, the others by pulses injected (.ic) 3 taps before them and read 2 taps into
*         the next; a pulse injected near the line's end a quarter period ahead of the last segment's
*         passes OUT first, then the last segment's gives tap 255 -> OUT;
*   mid:  parked at 127; 127 (unread), 127, 128 (unread), 128, every pulse from IN a whole number
*         n >= 2 of 160 MHz periods after the one before (its own rule: edge.stim.tcl stim::spaced);
*   low:  parked at 255; 0 (unread), fine 1..7, fine 0, codes 1, 15, 16, then k-1 k k+1 (k the 160 MHz lock
*         code from the delay bench's probe), every pulse from IN.
* At tt (the figures at every corner and view come from delay.spice; this deck checks how they are measured).
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: tt
* PARTS: taps mid low
* VIEWS: sch the three parts cost about 17 core-minutes at tt on the schematic (8.2 + 52.8 + 69.4 ns, the CI build of 038a560 re-run with the spaced root train; the extracted view would add about as much again at ~1.3x per ns) beside the delay bench's three extracted corners in CI's budget, and they check how the figures are measured, which the view does not change (the probed nets' names are LVS's); make long runs it on both views
* PROBE: delay
* STEP: 7.5p as the delay bench (its STEP line)
* PROBES: xo{0:31}.T{0:6} T{7:255:8} S{0:7} SB{0:7}
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @SC@
.include @DUT@
.temp @TEMP@
.options klu
Vsup vdd 0 @VDD@
@STIM@
Xdrv1 clk 0 0 vdd vdd ab sky130_fd_sc_hd__inv_2
Xdrv2 ab 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Xdut vdd 0 in b7 b6 b5 b4 b3 b2 b1 b0 fn2 fn1 fn0 out xref dut
Xinv out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
Cly  y 0 @CLOAD@
Clx  xref 0 @CLOAD@
@IC@
.control
set wr_singlescale
set wr_vecnames
@SAVE@
tran 1p @TSTOP@ 0 @STEP@
@WR@
quit
.endc
.end
