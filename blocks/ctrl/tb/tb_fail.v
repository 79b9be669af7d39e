// tb_fail -- FAIL (docs/loop-model.md, algorithm 8 and 3): every level's top early on both
// pairs (input slower than the range) -> FAIL after LEVEL(4), at the 12th input cycle after
// EN; fail = 1, lock = 0, out_en = 0; after 128 decisions (256 input cycles) a new cold search
// (LEVEL(0), DDCC nominal), which locks when the input is back in range; a second FAIL after a
// retry that fails again; FAIL left on EN (sleep: fail low, then a cold wake).
`timescale 1ns/1ps
module tb_fail;
`define TB_NAME "tb_fail"
`include "tb_common.vh"

integer K, ndec0, t_fail, nfail;
reg lf, lr;
task automatic wait_fail(input string what, input integer chg);
  begin
    ndec0 = ndec; t_fail = ne;
    while (state == ST_FAIL && ndec - ndec0 < 400) begin
      dec;
      if (chg >= 0 && ndec - ndec0 == chg) begin Hraw = 401; Lraw = 726; end
    end
    nfail = ndec - ndec0;
    expect_eq({what, ": decisions in FAIL before the retry"}, nfail, 128);
    expect_eq({what, ": input cycles in FAIL before the retry"}, ne - t_fail, 256);
    expect_cold_restart;
  end
endtask

initial begin
  power_on;
  Hraw = 3000; Lraw = 3000;
  wake_cold;
  do_level(K, lf, lr);
  expect_eq("level after LEVEL(4) both early", K, 5);
  expect_eq("FAIL entered at input cycle", ne, 2 + 2 * 5);
  expect_eq("fail", fail, 1);
  expect_eq("lock", lock, 0);
  expect_eq("out_en", out_en, 0);
  // no input back: the retry fails the same way, FAIL again after LEVEL(4)
  wait_fail("1st FAIL", -1);
  do_level(K, lf, lr);
  expect_eq("retry with the input still slow: FAIL again", state, ST_FAIL);
  // the input comes back in range during the wait: the retry must find it
  wait_fail("2nd FAIL", 100);
  lock_cold(1'b0, 3, 1'b0);
  if (!lock) die("no LOCK after the retry");

  // ---- FAIL again, left by EN ----
  set_en(1'b0);
  power_on;
  Hraw = 3000; Lraw = 3000;
  wake_cold;
  do_level(K, lf, lr);
  expect_eq("3rd FAIL", state, ST_FAIL);
  repeat (10) dec;
  set_en(1'b0);                       // fail falls at once (checked by set_en)
  cycles(4);
  Hraw = 401; Lraw = 726;
  wake_cold;                          // cold wake: LEVEL(0)
  lock_cold(1'b0, 3, 1'b0);
  if (!lock) die("no LOCK after FAIL left by EN");
  pass($sformatf("FAIL at cycle 12, retry after %0d decisions (twice), left by EN", nfail));
end
endmodule
