* dcdl independent deck (against delay.spice), written apart from it: the same codes and moves in two
* trains, placed by its own rule (edge.stim.tcl, not pulses.tcl), the code bits from a bit table,
* every crossing computed in Tcl from the wrdata table (edge.measure.tcl), none by meas.  At tt (the
* figures at every corner and view come from delay.spice; this deck checks how they are measured).
* PINS: VDD VSS IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF
* CORNERS: tt
* PARTS: a b
* VIEWS: sch the independent trains cost as much as the delay bench's (about 30 core-minutes at tt on the extracted view, which CI's 45-minute budget does not hold beside the delay bench's three extracted corners): it checks how the figures are measured, which the view does not change (the probed nets' names are LVS's: so.lvs); make long runs it on both views
* PROBE: delay
* STEP: 7.5p as the delay bench (its STEP line)
* PROBES: xo{0:31}.T{0:6} T{7:255:8}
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
.control
set wr_singlescale
set wr_vecnames
@SAVE@
tran 1p @TSTOP@ 0 @STEP@
@WR@
@LOCK@
quit
.endc
.end
