// tb_track -- TRACK (docs/loop-model.md, algorithm 7): C -= 1 on late, += 1 on early, one step
// per decision on the rising sense amplifier, across the fine/coarse boundary; duty_sel,
// out_inv and the DDCC kept; LOCK held while the decisions dither or the phase drifts by +5 or
// -6 steps (< 8 of one sign); 8 decisions of one sign drop LOCK and VALID and restart the cold
// search (LEVEL(0), duty_sel 0), which locks again; a sleep during that search wakes cold
// (VALID = 0); a relock (VALID) that finds the phase moved far: the last decision before the
// sleep (late) is kept, so the first decision after the wake (early) differs: LOCK rises and
// holds the code, then the 8th early decision in a row (the holding one counted) drops it and
// restarts.  TRACK without LOCK (a PHASEF check failed: the target moved after the coarse
// search): LOCK rises on the first decision that differs from the previous one and holds the
// code; the decisions before it step.  Run with a half-period lock (out_inv 1).
`timescale 1ns/1ps
module tb_track;
`define TB_NAME "tb_track"
`include "tb_common.vh"

integer last, runlen, sd, k, ndec0, c0;
reg lost, judged, fok;
initial begin
  power_on;
  Hraw = 77; Lraw = 150;
  lock_cold(1'b1, 0, 1'b0);             // P = 8c: the dither crosses a coarse boundary
  if (!r_br || !lock) die("bench setup: no LOCK");
  if (!r_half || !out_inv) die("bench setup: not a half-period lock");
  sd = 8 * r_s + r_fd;
  last = 0; runlen = 0;
  do_track(20, sd, last, runlen, lost);
  if (lost) die("lost lock while dithering");
  P = P + 5;                             // drift up by 5 fine steps: 5 early steps, then dither
  do_track(16, sd, last, runlen, lost);
  if (lost || !lock) die("lost lock after a drift of 5 steps");
  P = P - 6;                             // drift down by 6 steps: at most 7 decisions of one sign
  do_track(16, sd, last, runlen, lost);
  if (lost || !lock) die("lost lock after a drift of 6 steps");

  // ---- lost lock: from just after an early decision, every decision late ----
  for (k = 0; k < 4 && last != 1; k = k + 1) do_track(1, sd, last, runlen, lost);
  if (last != 1) die("bench setup: no early decision while dithering");
  P = P - 400;
  ndec0 = ndec;
  do_track(20, sd, last, runlen, lost);
  if (!lost) die("no lost lock after 20 late decisions");
  expect_eq("lost lock at the n-th late decision", ndec - ndec0, 8);
  expect_cold_restart;
  // VALID was cleared: a sleep in this search wakes cold
  dec; dec;
  set_en(1'b0);
  cycles(8);
  wake_cold;
  P = P + 400;
  lock_cold(1'b0, 0, 1'b0);
  if (!lock) die("no LOCK after the restarted search");
  last = 0; runlen = 0;
  do_track(6, sd, last, runlen, lost);

  // ---- relock (VALID) after the phase moved far during the sleep, the last decision late ----
  for (k = 0; k < 4 && last != -1; k = k + 1) do_track(1, sd, last, runlen, lost);
  if (last != -1) die("bench setup: no late decision while dithering");
  set_en(1'b0);
  cycles(8);
  P = P + 300;
  set_en(1'b1);
  @(posedge ck); #1;
  expect_eq("relock: state after E1", state, ST_WAKE);
  dec;
  expect_eq("relock: state at E2", state, ST_TRACK);
  expect_eq("relock: out_inv kept", out_inv, 1);
  runlen = 1;                            // last = -1 kept over the sleep
  ndec0 = ndec;
  c0 = code_c(0);
  do_track(1, sd, last, runlen, lost);
  if (!lock || !r_tlock) die("relock, last decision late, first after the wake early: no LOCK");
  expect_eq("relock: LOCK at E4", ne, 4);
  expect_eq("relock: the decision raising LOCK holds the code", code_c(0), c0);
  do_track(12, sd, last, runlen, lost);
  if (!lost) die("relock: no restart after 12 early decisions");
  expect_eq("relock: restart at the n-th early decision after the wake (the holding one counted)", ndec - ndec0, 8);
  expect_cold_restart;

  // ---- TRACK without LOCK after a failed PHASEF check: the code steps until a decision differs ----
  power_on;
  Hraw = 77; Lraw = 150;
  wake_cold;
  do_level(r_K, r_lf, r_lr);
  do_sar(r_K, r_lf, r_lr, 2'b00, 1'b1, r_c, r_ds, r_c1, judged);
  do_dcc(r_c1, r_ds, 1'b0, 0, r_s, r_fd, r_fl, fok);
  if (!judged || !fok) die("bench setup: no DCC lock");
  sd = 8 * r_s + r_fd;
  r_cd = 8 * (r_c1 + r_s - 1) + r_fl + r_fd;
  r_pc = premove_c(r_ds, r_c1, r_cd >> 3);
  P = 8 * r_pc + 3;
  do_phase(r_pc, r_ds, premove_half(r_ds, r_c1, r_cd >> 3), sd, 20, r_cf, r_br);   // q = 23: the check fails
  if (lock || r_pok) die("bench setup: PHASEF's check passed");
  c0 = code_c(0);
  P = c0 + 4;                            // 4 early decisions (the last PHASEF reading early too), then late
  last = 0; runlen = 0;
  for (k = 0; k < 4; k = k + 1) begin
    do_track(1, sd, last, runlen, lost);
    if (lock) die("TRACK without LOCK: LOCK before a decision differed");
  end
  expect_eq("TRACK without LOCK: 4 early steps", code_c(0), c0 + 4);
  do_track(1, sd, last, runlen, lost);
  if (!lock || !r_tlock) die("TRACK without LOCK: no LOCK on the first late decision after early ones");
  expect_eq("TRACK without LOCK: the decision raising LOCK holds the code", code_c(0), c0 + 4);
  do_track(6, sd, last, runlen, lost);
  if (lost || !lock) die("lock lost while dithering after a TRACK LOCK");
  pass("dither across a coarse boundary, drift +5/-6 steps held, lost lock at 8, cold restart and relock, relock on the first decision (held) then lost at the 8th, TRACK LOCK holds the code, out_inv kept");
end
endmodule
