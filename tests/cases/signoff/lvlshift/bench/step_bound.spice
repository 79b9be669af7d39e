* planted (tests/t_signoff.tcl): blocks/lvlshift/bench/edge.spice with truncation-error control
* switched off (trtol=1000), so the max step alone sets the accuracy: the half-step comparison
* (tflow::step_agree) must fail at a coarse step (40p vs 20p) and pass at the flow's (5p vs 2.5p).
* PINS: VDDH VDD VSS CLK_IN EN CLK_OUT
* CORNERS: short
.lib @KIT@/libs.tech/combined/sky130.lib.spice @MODEL@
.include @DUT@
.temp @TEMP@
.options klu reltol=1e-4 chgtol=1e-16 trtol=1000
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
  tran 1p 42n 0 @STEP@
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
