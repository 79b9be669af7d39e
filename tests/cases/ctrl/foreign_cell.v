// Planted case for tests/t_ctrl.tcl (ctrl.synth_foreign_cell): a zidal_ctrl that instantiates
// a cell outside sky130_fd_sc_hd (a blackbox "foreign_dff"). flow/synth.tcl must refuse the
// netlist, naming foreign_dff.
(* blackbox *)
module foreign_dff (input wire D, input wire CLK, output wire Q);
endmodule

module zidal_ctrl #(parameter integer PREMOVE = 16, parameter integer INS2 = 3, parameter integer ALG = 0)
 (input  wire        por_n, ck, en,
  input  wire        rise_late_dff, fall_late_dff, rise_late_sa, fall_late_sa,
  output reg  [7:0]  dll_coarse,  output reg [2:0] dll_fine,
  output reg  [6:0]  ddcc_coarse, output reg [2:0] ddcc_fine,
  output reg         duty_sel, phase_sel, fine_sel,
  output wire        run,
  output reg         out_en, lock, fail,
  output reg  [3:0]  state);
  wire q;
  foreign_dff u_foreign (.D(fall_late_dff), .CLK(ck), .Q(q));
  assign run = en;
  always @(posedge ck or negedge por_n)
    if (!por_n) {dll_coarse, dll_fine, ddcc_coarse, ddcc_fine, duty_sel, phase_sel, fine_sel,
                 out_en, lock, fail, state} <= 0;
    else begin
      dll_coarse <= dll_coarse + q;
      lock <= rise_late_dff ^ rise_late_sa ^ fall_late_sa;
    end
endmodule
