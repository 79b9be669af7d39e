// Planted case for tests/t_ctrl.tcl (ctrl.synth_foreign_cell): a zidal_ctrl with a stray
// $display in a clocked block. Yosys keeps it as a $print cell that no kit cell maps, so the
// netlist holds an unmapped $-cell; flow/synth.tcl must refuse it, naming $print.
module zidal_ctrl #(parameter integer PREMOVE = 16, parameter integer INS2 = 3, parameter integer ALG = 0)
 (input  wire        por_n, ck, en,
  input  wire        rise_late_dff, fall_late_dff, rise_late_sa, fall_late_sa,
  output reg  [7:0]  dll_coarse,  output reg [2:0] dll_fine,
  output reg  [6:0]  ddcc_coarse, output reg [2:0] ddcc_fine,
  output reg         duty_sel, phase_sel, fine_sel,
  output wire        run,
  output reg         out_en, lock, fail,
  output reg  [3:0]  state);
  assign run = en;
  always @(posedge ck or negedge por_n)
    if (!por_n) {dll_coarse, dll_fine, ddcc_coarse, ddcc_fine, duty_sel, phase_sel, fine_sel,
                 out_en, lock, fail, state} <= 0;
    else begin
      dll_coarse <= dll_coarse + fall_late_dff;
      lock <= rise_late_dff ^ rise_late_sa ^ fall_late_sa;
      if (fall_late_dff) $display("late at %d", dll_coarse);
    end
endmodule
