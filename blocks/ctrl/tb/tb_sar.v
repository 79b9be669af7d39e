// tb_sar -- SAR and JUDGE details (docs/loop-model.md, algorithm 4):
//  * the judgement on the falling sense amplifier at c+1 (the same code after a polarity switch:
//    no move): late keeps c, early takes c+1: with a sampled DFF that reads late up to dffw below
//    the target (its window hid the side) and with the sense amplifier forced, for duty_sel 0
//    and 1;
//  * the judgement reads the sense amplifier, not the DFF (the other kind gives the inverse);
//  * K = 0 with no early code tested (every SAR trial late): code 0 must read early:
//    early -> c1 = 0; late -> the SAR is retried once (same trials), then FAIL;
//  * the input faster than the line's minimum delay (every code late on both pairs): FAIL
//    after the retried SAR, with the DLL decision count (K+1) + 2(n+1);
//  * the first-lock code is what the DCC then uses (its first probe's feed-forward code).
`timescale 1ns/1ps
module tb_sar;
`define TB_NAME "tb_sar"
`include "tb_common.vh"

integer K, c, c1, c2, c12, s, fd, fl;
reg ds, ds2, judged, lf, lr;

// one judged search: hand-written K, c, duty_sel, judgement probe code and c1
task automatic one(input string what, input integer h, input integer l, input integer w, input reg [1:0] jovr,
                   input integer wantK, input integer wantc, input reg wantds, input integer wantjc, input integer wantc1);
  begin
    power_on;
    Hraw = h; Lraw = l; dffw = w;
    wake_cold; do_level(K, lf, lr);
    expect_eq({what, ": K"}, K, wantK);
    do_sar(K, lf, lr, jovr, 1'b1, c, ds, c1, judged);
    if (!judged) die({what, ": judgement failed"});
    expect_eq({what, ": SAR result c"}, c, wantc);
    expect_eq({what, ": duty_sel"}, ds, wantds);
    expect_eq({what, ": judgement probe code"}, r_jc, wantjc);
    expect_eq({what, ": first-lock code c1"}, c1, wantc1);
    set_en(1'b0);
  end
endtask

initial begin
  //                                                  H    L  dffw  jovr    K   c  ds  jc  c1
  // judgement late keeps c: ideal detectors
  one("ideal, falling",                              83, 300,  0, 2'b00,  0, 10, 0, 11, 10);
  // DFF reads late 4 fine units early: the SAR stops one code low, the SA at c+1 reads early
  one("dff window, falling: SA takes c+1",           83, 300,  4, 2'b00,  0,  9, 0, 10, 10);
  one("dff window, rising: SA takes c+1",           300,  83,  4, 2'b00,  0,  9, 1, 10, 10);
  one("dff window, K=2 falling: SA takes c+1",      401, 900,  6, 2'b00,  2, 49, 0, 50, 50);
  one("dff window, K=2 rising: SA takes c+1",       900, 401,  6, 2'b00,  2, 49, 1, 50, 50);
  // the sense amplifier forced: early -> c+1, late -> c
  one("forced early, K=2 falling",                  401, 900,  0, 2'b10,  2, 50, 0, 51, 51);
  one("forced late, K=2 falling",                   401, 900,  0, 2'b11,  2, 50, 0, 51, 50);
  one("forced early, K=2 rising",                   900, 401,  0, 2'b10,  2, 50, 1, 51, 51);
  one("forced late, K=2 rising",                    900, 401,  0, 2'b11,  2, 50, 1, 51, 50);
  one("forced early, K=4 falling",                 1600,2100,  0, 2'b10,  4,199, 0,200,200);
  // K = 0, no early code tested: judged at code 0, which reads early
  one("K=0 untested, falling: code 0 early",          5, 300,  8, 2'b00,  0,  0, 0,  0,  0);
  one("K=0 untested, rising: code 0 early",         300,   5,  8, 2'b00,  0,  0, 1,  0,  0);

  // ---- K = 0 untested, judgement forced late: the SAR is retried once, then passes ----
  power_on; Hraw = 5; Lraw = 300; dffw = 8;
  wake_cold; do_level(K, lf, lr);
  do_sar(K, lf, lr, 2'b11, 1'b1, c, ds, c1, judged);
  expect_eq("retry: SAR(0) result", c, 0);
  expect_eq("retry: judgement probe at code 0", r_jc, 0);
  if (judged) die("retry: the judgement at the untested code 0, forced late, passed");
  expect_eq("retry: after a failed judgement, state SAR (restart)", state, ST_SAR);
  expect_eq("retry: fail stays low", fail, 0);
  do_sar(K, lf, lr, 2'b00, 1'b0, c2, ds2, c12, judged);
  if (!judged) die("retry: the retried judgement failed");
  expect_eq("retry: retried SAR result", c2, 0);
  expect_eq("retry: c1", c12, 0);
  expect_eq("retry: dll_cycles with one retry", ne - 2, 2 * ((K + 1) + 2 * (4 + 1)));
  set_en(1'b0);

  // ---- K = 0 untested with the rising pair, judgement forced late, then forced late again: FAIL ----
  power_on; Hraw = 300; Lraw = 5; dffw = 8;
  wake_cold; do_level(K, lf, lr);
  do_sar(K, lf, lr, 2'b11, 1'b1, c, ds, c1, judged);
  expect_eq("rising retry: duty_sel", ds, 1);
  expect_eq("rising retry: judgement probe at code 0 (no move on the switch)", r_jc, 0);
  if (judged) die("rising retry: forced-late judgement passed");
  expect_eq("rising retry: state SAR (restart)", state, ST_SAR);
  // (the retried SAR's trials are checked; its polarity readings may differ with duty_sel kept or not)
  do_sar(K, lf, lr, 2'b11, 1'b0, c, ds, c1, judged);
  if (judged) die("rising retry: 2nd forced-late judgement passed");
  expect_eq("rising retry: after the 2nd failed judgement, state FAIL", state, ST_FAIL);
  expect_eq("rising retry: fail", fail, 1);
  set_en(1'b0);

  // ---- input faster than the line's minimum delay: every code late on both pairs ----
  power_on; Hraw = -8; Lraw = -8;
  wake_cold; do_level(K, lf, lr);
  expect_eq("fast input: K", K, 0);
  do_sar(K, lf, lr, 2'b00, 1'b1, c, ds, c1, judged);
  expect_eq("fast input: SAR(0) result", c, 0);
  expect_eq("fast input: duty_sel (both late at c+1)", ds, 0);
  if (judged) die("fast input: judgement at code 0 passed although code 0 reads late");
  expect_eq("fast input: after the 1st failed judgement, state SAR", state, ST_SAR);
  do_sar(K, lf, lr, 2'b00, 1'b1, c, ds, c1, judged);
  if (judged) die("fast input: 2nd judgement at code 0 passed");
  expect_eq("fast input: state FAIL", state, ST_FAIL);
  expect_eq("fast input: FAIL at input cycle 2 + 2*((K+1) + 2*(n+1))", ne, 2 + 2 * (1 + 2 * (4 + 1)));
  expect_eq("fast input: out_en", out_en, 0);
  expect_eq("fast input: lock", lock, 0);
  set_en(1'b0);
  pass("judgement c / c+1 (DFF window, forced SA, duty_sel 0/1, same code after the switch), K=0 untested code 0, retry once then FAIL");
end
endmodule
