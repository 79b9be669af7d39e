`timescale 1ps/1fs
// beh/ver1.v -- the baseline: a Ver.1-style half-delay-line duty-cycle corrector on the same tables
// (handover/zidal_tables.vh) and the same line and shifter models (handover/zidal.v).
//
//   CLK_IN -> zidal_ls -> ck -> line A (DLL: A's delay locked to one input period)
//                           -> line B (a mirrored line, its own mismatch draws, at half A's code)
//   CLK_OUT: set by ck's rising edge, reset by line B's output rising edge -> zidal_outbuf
//
// DLL: an ideal period detector (A's rising edge launched by a ck rising edge arrives more or less
// than one period later: unambiguous, no harmonic) on the combined 11-bit code C = 8*coarse + fine:
// an 8-bit binary search of the coarse code, then an up/down counter, one fine step per decision.
// A decision is made when an A edge launched after the last code change (and after the line has
// flushed the old code's edges) comes out; the code changes on ck's falling edge.
// LOCK: two consecutive counter decisions of opposite sign; after 8 of one sign while locked, LOCK
// drops and the search restarts. LOCK drops with EN; the code is kept over a sleep (relock by the counter).
//
// Line B's insertion is compensated ideally: the set edge is delayed by dmin_B - dmin_A/2, so the
// high time is (taps of B at C/2) + dmin_A/2 and only B's mismatch against A and the rounding of
// C/2 (half a fine step for odd C) remain: high time - T/2 = S_B(C>>1) - S_A(C)/2 + (D_A - T)/2.
module zidal_ver1 #(parameter CORNER = "tt", parameter integer MC = 0, parameter integer SEED = 1)
  (input wire CLK_IN, input wire EN, output wire CLK_OUT, output wire LOCK);
`include "zidal_tables.vh"
  wire ck, a_out, b_out;
  reg  [10:0] C;
  wire [10:0] CB = C >> 1;
  wire        run = (EN === 1'b1);

  zidal_ls   #(.CORNER(CORNER), .MC(MC), .SEED(SEED), .INST(101)) u_ls (.in(CLK_IN), .en(EN), .out(ck));
  zidal_dcdl #(.CORNER(CORNER), .MC(MC), .SEED(SEED), .INST(102)) u_a
    (.in(ck), .run(run), .coarse(C[10:3]), .fine(C[2:0]), .out(a_out));
  zidal_dcdl #(.CORNER(CORNER), .MC(MC), .SEED(SEED), .INST(103)) u_b
    (.in(ck), .run(run), .coarse(CB[10:3]), .fine(CB[2:0]), .out(b_out));

  // ---- the DLL's period detector, coarse binary search and fine counter ----
  real    t_ck = -1.0e12, t_ck_prev = -1.0e12, t_change = -1.0e12;
  reg     fine_mode = 1'b0, lock_r = 1'b0, have_last = 1'b0, last_late = 1'b0, pend = 1'b0;
  reg     [10:0] C_next = 11'd0;
  reg     [7:0]  acc = 8'd0;
  integer bitp = 7, same = 0;
  initial C = 11'd1024;                            // the search's first trial: coarse 128
  always @(posedge ck) begin t_ck_prev = t_ck; t_ck = $realtime; end
  always @(posedge a_out) if (run && u_a.last_out_tin >= 0.0 && u_a.last_out_tin > t_change && !pend) begin : decide
    real tin, T;
    reg  late;
    tin = u_a.last_out_tin;
    T = t_ck - t_ck_prev;                          // the input period (last two ck rising edges)
    if (t_ck_prev > -1.0e11 && T > 0.0) begin
      late = ($realtime - tin) > T;                // A's delay past one period
      if (!fine_mode) begin                        // coarse: keep the trial bit when early
        if (!late) acc = acc | (8'd1 << bitp);
        if (bitp == 0) begin fine_mode = 1'b1; have_last = 1'b0; same = 0; C_next = {acc, 3'd0}; end
        else begin bitp = bitp - 1; C_next = {acc | (8'd1 << bitp), 3'd0}; end
      end else begin                               // fine: one step per decision
        C_next = late ? ((C > 11'd0) ? C - 11'd1 : C) : ((C < 11'd2047) ? C + 11'd1 : C);
        if (have_last && late != last_late) begin
          lock_r = 1'b1; same = 1;
        end else begin
          same = same + 1;
          if (lock_r && same >= 8) begin           // lost: a new search
            lock_r = 1'b0; fine_mode = 1'b0; bitp = 7; acc = 8'd0; C_next = 11'd1024;
          end
        end
        have_last = 1'b1; last_late = late;
      end
      pend = 1'b1;                                 // applied on ck's next falling edge
    end
  end
  // the next decision reads an edge launched after every edge of the old code has left the line
  // (the line model delays a faster new edge behind a slower old one instead of reordering them)
  always @(negedge ck) if (pend) begin
    C = C_next; pend = 1'b0;
    t_change = (u_a.t_last > $realtime) ? u_a.t_last : $realtime;
  end
  always @(negedge EN) begin lock_r = 1'b0; have_last = 1'b0; pend = 1'b0; same = 0; t_ck = -1.0e12; t_ck_prev = -1.0e12; end
  assign LOCK = lock_r & run;

  // ---- the output: set by ck^ (delayed by the ideal insertion compensation), reset by B^ ----
  reg  q = 1'b0, set_tg = 1'b0;
  real t_set_last = -1.0e12;
  always @(posedge ck) if (run) begin : sched_set
    real t;
    t = $realtime + (u_b.dmin - u_a.dmin / 2.0);
    if (t <= t_set_last) t = t_set_last + 0.001;
    t_set_last = t;
    set_tg <= #(t - $realtime) ~set_tg;
  end
  always @(set_tg) if (run) q = 1'b1;
  always @(posedge b_out) if (u_b.last_out_tin >= 0.0) q = 1'b0;
  always @(negedge EN) q = 1'b0;
  wire q_g = q & run;
  zidal_outbuf #(.CORNER(CORNER), .MC(MC), .SEED(SEED), .INST(104)) u_outbuf (.in(q_g), .out(CLK_OUT));
endmodule
