* planted (tests/t_signoff.tcl): lvlshift/edge with no max step: must be refused
* A copy of blocks/lvlshift/bench/edge.spice but for its tran line; flow/sim.tcl and the deck scan
* of tests/t_signoff.tcl must refuse it (every tran line takes its max step from the flow: @STEP@).
* PINS: VDDH VDD VSS CLK_IN EN CLK_OUT
* CORNERS: short
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16
Vsup  vdd  0 @VDD@
Vsuph vddh 0 @VDDH@
Venab en   0 @VDD@
* one rising edge at 2 ns, one falling edge at 22 ns (both settled), @TRIN@ ramps
Vstim src 0 pwl(0 0 2n 0 '2n+@TRIN@' @VDDH@ 22n @VDDH@ '22n+@TRIN@' 0)
* the board driver: source behind @RSRC@ ohm
Rsrc src  in   @RSRC@
Xdut vddh vdd 0 in en out dut
Cl   out  0 @CLOAD@
.control
set wr_singlescale
set wr_vecnames
foreach vh @VDDHS@
  alter vsuph dc = $vh
  let ta = 2n + @TRIN@
  let tb = 22n + @TRIN@
  alter @vstim[pwl] = [ 0 0 2n 0 $&ta $vh 22n $vh $&tb 0 ]
  tran 1p 42n
  wrdata edge_vh{$vh}.txt v(in) v(out) i(vsup) i(vsuph)
  * disabled: input swept across its range, EN low
  alter venab dc = 0
  dc vstim 0 $vh $vh
  wrdata dc_vh{$vh}.txt i(vsup) i(vsuph) v(out)
  alter venab dc = @VDD@
end
quit
.endc
.end
