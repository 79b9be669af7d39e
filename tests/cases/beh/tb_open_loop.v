`timescale 1ps/1fs
// tests/cases/beh/tb_open_loop.v -- open-loop bench of the behavioural models (tests/t_model.tcl,
// beh.model_open_loop): no controller, fixed codes set by the bench, corner tt, MC = 0.
//   iverilog -g2012 -s tb_open_loop -I handover handover/zidal.v tests/cases/beh/tb_open_loop.v
// Prints, for the test to check against handover/zidal_tables.vh:
//   DELAY <coarse> <fine> <r|f> <ps>   the line's delay of a rising / falling edge at that code
//   VIOL <what> <count>               zidal_dcdl.window_viol after a code change (in flight / quiet)
//   LATE <dff|sa> <fb - ref, ps> <late>   detector decisions, fb edge before / after the ref edge
//   DONE
module tb_open_loop;
  // ---- the line ----
  reg        in = 1'b1, run = 1'b1;
  reg  [7:0] coarse = 8'd0;
  reg  [2:0] fine = 3'd0;
  wire       out;
  zidal_dcdl #(.CORNER("tt"), .MC(0), .SEED(1), .INST(1)) u_dcdl
    (.in(in), .run(run), .coarse(coarse), .fine(fine), .out(out));

  real t_in, t_r, t_f;
  always @(posedge out) t_r = $realtime;
  always @(negedge out) t_f = $realtime;

  // one falling and one rising edge through the line at a fixed code, 60 ns apart (longer than the
  // line's longest delay): the delays of both edges
  task measure(input [7:0] c, input [2:0] f);
    begin
      coarse = c; fine = f;
      #(60000.0);
      t_in = $realtime; in = 1'b0; #(60000.0);
      $display("DELAY %0d %0d f %0.3f", c, f, t_f - t_in);
      t_in = $realtime; in = 1'b1; #(60000.0);
      $display("DELAY %0d %0d r %0.3f", c, f, t_r - t_in);
    end
  endtask

  // ---- the detectors: ref and fb clocks of one period, fb shifted by d ps ----
  reg  rf = 1'b0, fb = 1'b0, en = 1'b1;
  wire late_dff, late_sa;
  zidal_pd_dff #(.CORNER("tt"), .MC(0), .SEED(1), .INST(2)) u_dff (.en(en), .rf(rf), .fb(fb), .late(late_dff));
  zidal_pd_sa  #(.CORNER("tt"), .MC(0), .SEED(1), .INST(3)) u_sa  (.en(en), .rf(rf), .fb(fb), .late(late_sa));
  task detect(input real d);
    integer k;
    begin
      // 4 periods of 10 ns, 50 % duty; fb's edges d after ref's
      for (k = 0; k < 4; k = k + 1) begin
        if (d >= 0.0) begin
          rf = 1'b1; #(d); fb = 1'b1; #(5000.0 - d); rf = 1'b0; #(d); fb = 1'b0; #(5000.0 - d);
        end else begin
          fb = 1'b1; #(-d); rf = 1'b1; #(5000.0 + d); fb = 1'b0; #(-d); rf = 1'b0; #(5000.0 + d);
        end
      end
      #(1000.0);
      $display("LATE dff %0.0f %0d", d, late_dff);
      $display("LATE sa %0.0f %0d", d, late_sa);
    end
  endtask

  initial begin
    #(1000.0);
    measure(8'd0, 3'd0);
    measure(8'd1, 3'd0);
    measure(8'd127, 3'd0);
    measure(8'd128, 3'd0);
    measure(8'd255, 3'd0);
    measure(8'd0, 3'd7);
    // window: an edge launched at code 128 is half-way (tap 50.5) when the code changes to 40
    coarse = 8'd128; fine = 3'd0; #(60000.0);
    in = 1'b0; #(u_dcdl.LINE_INS0 + 50.5 * u_dcdl.TAP);
    coarse = 8'd40; #(60000.0);
    $display("VIOL in_flight %0d", u_dcdl.window_viol);
    // a change with no edge in the line (the last edge left 60 ns ago)
    coarse = 8'd100; #(60000.0);
    $display("VIOL quiet %0d", u_dcdl.window_viol);
    in = 1'b1; #(60000.0);
    // detectors: fb after ref -> late = 1, fb before ref -> late = 0 (outside the windows)
    detect(200.0);
    detect(-200.0);
    detect(100.0);
    detect(-100.0);
    $display("DONE");
    $finish;
  end
endmodule
