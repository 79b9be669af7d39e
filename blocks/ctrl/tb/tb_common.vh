// tb_common.vh -- shared body of the controller's RTL unit benches (blocks/ctrl/tb/tb_*.v),
// included inside each bench module after `define TB_NAME "<bench>" (and optionally
// TB_ALG, TB_MAXCYC).  Written from docs/loop-model.md ("Controller ports" and "The
// controller's algorithm as built"), not from ctrl.v's internals.
//
// Clock and enable: CLK_IN has a 10 ns period; ck = CLK_IN gated by en (the level shifter's
// output is 0 while EN is low), so ck stops in SLEEP (ck_free = 1 lets it run anyway).  EN
// changes in the middle of CLK_IN's low phase, so "the first ck edge after en rises" is E1.
// ne counts ck rising edges since en rose: E2, E4, ... are decision edges (contract: E1 fills,
// E2 sets the first probe's codes), E1, E3, ... flush edges.  The outputs may change only on a
// decision edge (or asynchronously with EN / POR): checked in every window.
//
// Detectors: ideal functions of the codes, in fine units (1 tap = 8).
//   C = 8*dll_coarse + dll_fine, S = 8*ddcc_coarse + ddcc_fine;
//   the input's high and low times Hraw, Lraw (swapped when duty_sel = 1: inverted input);
//   falling pair target Tf = Heff + S   (Y falls a line delay after X rises, X high Heff + S)
//   rising pair target  Tr = Leff - S   (phase_sel = 0: Y rises a line delay after X falls)
//                       Tr = P          (phase_sel = 1: rep(CLK_OUT) against ck)
//   sense amplifier: late iff C >= T;  sampled DFF: late iff C >= T - dffw (dffw = 0: ideal;
//   dffw > 0 models the DFF's window hiding the side: it reads late up to dffw below T).
// Timing (contract: the detectors are read on the decision edge that ends the 2-cycle window):
// the answer for the codes set at a decision edge is driven from 1 ns after CLK_IN's falling
// edge in the window's 2nd cycle until 1 ns after the next decision edge; the rest of the
// window (the flush cycle and the 2nd cycle's falling edge itself) the outputs are random, so
// a controller reading them at any other time (a falling-edge retime, the flush edge) sees noise.
// Per pair, the detector kind selected during the window (fine_rise / fine_fall: 0 sampled DFF,
// 1 sense amplifier) gives its answer; the other kind gives the inverse, so reading the wrong
// one shows.  ovr_fall / ovr_rise (2'b1x) force the selected kind's answer to bit 0.

`ifndef TB_ALG
`define TB_ALG 0
`endif
`ifndef TB_MAXCYC
`define TB_MAXCYC 20000
`endif

localparam integer PREMOVE = 16, INS2 = 3, DDCC_NOM = 8;   // DDCC nominal code 1 (one tap) = 8 fine
localparam integer ST_SLEEP = 0, ST_WAKE = 1, ST_LEVEL = 2, ST_SAR = 3, ST_JUDGE = 4, ST_DCC = 5,
                   ST_FINE = 6, ST_PHASE = 7, ST_PHASEF = 8, ST_TRACK = 9, ST_FAIL = 10;

reg  clk_in = 1'b0, ck_free = 1'b0;
// EN and POR are unknown until power_on drives both low: an X->0 edge on each, as at a real
// power-up (an async-reset flop in RTL simulation is reset only by an edge of its reset).
reg  en = 1'bx, por_n = 1'bx;
wire ck = clk_in & (en | ck_free);
reg  rise_late_dff = 1'b0, fall_late_dff = 1'b0, rise_late_sa = 1'b0, fall_late_sa = 1'b0;
wire [7:0] dll_coarse;  wire [2:0] dll_fine;
wire [6:0] ddcc_coarse; wire [2:0] ddcc_fine;
wire duty_sel, phase_sel, out_inv, fine_rise, fine_fall, run, out_en, lock, fail;
wire [3:0] state;

zidal_ctrl #(.PREMOVE(PREMOVE), .INS2(INS2), .ALG(`TB_ALG)) dut (
  .por_n(por_n), .ck(ck), .en(en),
  .rise_late_dff(rise_late_dff), .fall_late_dff(fall_late_dff),
  .rise_late_sa(rise_late_sa), .fall_late_sa(fall_late_sa),
  .dll_coarse(dll_coarse), .dll_fine(dll_fine), .ddcc_coarse(ddcc_coarse), .ddcc_fine(ddcc_fine),
  .duty_sel(duty_sel), .phase_sel(phase_sel), .out_inv(out_inv), .fine_rise(fine_rise),
  .fine_fall(fine_fall), .run(run), .out_en(out_en), .lock(lock), .fail(fail), .state(state));

always #5 clk_in = ~clk_in;

// ---------------- reporting ----------------
integer ncyc = 0;      // CLK_IN rising edges since time 0 (the watchdog's count)
integer ne = 0;        // ck rising edges since en rose
integer ndec = 0;      // decision edges since time 0
integer seed = 1;      // fixed seed of the "flushing" noise
reg     done = 1'b0;

task automatic die(input string why);
  begin
    if (!done) $display("FAIL %s: %s [t=%0d ns, %0d input cycles after EN rose, state %0d, DLL %0d.%0d, DDCC %0d.%0d, duty_sel %0d, phase_sel %0d, out_inv %0d, fine_rise %0d, fine_fall %0d, lock %0d, fail %0d]",
                        `TB_NAME, why, $time, ne, state, dll_coarse, dll_fine, ddcc_coarse, ddcc_fine,
                        duty_sel, phase_sel, out_inv, fine_rise, fine_fall, lock, fail);
    done = 1'b1;
    $finish;
  end
endtask
task automatic pass(input string msg);
  begin
    if (!done) begin
      if (msg == "") $display("PASS %s", `TB_NAME);
      else $display("PASS %s  (%s)", `TB_NAME, msg);
    end
    done = 1'b1;
    $finish;
  end
endtask
task automatic expect_eq(input string what, input integer got, input integer want);
  if (got !== want) die($sformatf("%s: got %0d, expected %0d", what, got, want));
endtask

always @(posedge clk_in) begin
  ncyc = ncyc + 1;
  if (ncyc > `TB_MAXCYC) die($sformatf("watchdog: no verdict within %0d input cycles", `TB_MAXCYC));
end

// ---------------- detector model ----------------
integer Hraw = 400, Lraw = 800, P = 0, dffw = 0;
reg [1:0] ovr_fall = 2'b00, ovr_rise = 2'b00;
reg a_fall = 1'b0, a_rise = 1'b0;   // answers of the probe in flight (selected kind)
reg u_fall = 1'b0, u_rise = 1'b0;   // answers consumed by the decision just made
reg k_fall = 1'b0, k_rise = 1'b0;   // the kinds (fine_fall / fine_rise) of that probe
reg in_win2 = 1'b0;                  // between a flush edge and the next decision edge
reg snap_ok = 1'b0;
reg [33:0] snap;                     // the outputs just after the last decision edge
event dec_ev;                        // after each decision edge (+1 ns), outputs settled

function integer code_c; input dummy; code_c = 8*dll_coarse + dll_fine; endfunction
function integer code_s; input dummy; code_s = 8*ddcc_coarse + ddcc_fine; endfunction
function integer tgt_fall; input dummy;
  tgt_fall = (duty_sel ? Lraw : Hraw) + code_s(0);
endfunction
function integer tgt_rise; input dummy;
  tgt_rise = phase_sel ? P : (duty_sel ? Hraw : Lraw) - code_s(0);
endfunction
function [33:0] outs; input dummy;
  outs = {dll_coarse, dll_fine, ddcc_coarse, ddcc_fine, duty_sel, phase_sel, out_inv, fine_rise,
          fine_fall, out_en, lock, fail, state};
endfunction

always @(posedge en) begin ne = 0; in_win2 = 0; snap_ok = 0; end
always @(posedge ck) begin
  ne = ne + 1;
  #1;
  {fall_late_dff, fall_late_sa, rise_late_dff, rise_late_sa} = $random(seed);
  if (ne % 2 == 1) begin
    in_win2 = 1;
  end else begin
    in_win2 = 0;
    u_fall = a_fall; u_rise = a_rise;
    snap = outs(0); snap_ok = (por_n === 1'b1 && en === 1'b1);
    ndec = ndec + 1;
    -> dec_ev;
  end
end
// the answer, valid from the 2nd cycle's falling edge + 1 ns to the decision edge + 1 ns
always @(negedge clk_in) begin
  #1;
  if (in_win2 && en === 1'b1) begin
    if (snap_ok && outs(0) !== snap && !done)
      die("an output changed between two decision edges (codes are set on the decision edge only)");
    k_fall = fine_fall; k_rise = fine_rise;
    a_fall = ovr_fall[1] ? ovr_fall[0] : (code_c(0) >= tgt_fall(0) - (fine_fall ? 0 : dffw));
    a_rise = ovr_rise[1] ? ovr_rise[0] : (code_c(0) >= tgt_rise(0) - (fine_rise ? 0 : dffw));
    fall_late_dff = fine_fall ? ~a_fall : a_fall;  fall_late_sa = fine_fall ? a_fall : ~a_fall;
    rise_late_dff = fine_rise ? ~a_rise : a_rise;  rise_late_sa = fine_rise ? a_rise : ~a_rise;
  end
end

// ---------------- invariants, checked at every CLK_IN edge (+2 ns) ----------------
always @(clk_in) begin
  #2;
  if (por_n && !done) begin
    if ((^{outs(0), run}) === 1'bx) die("an output is X/Z after POR");
    if (state > ST_FAIL) die("state code out of range");
    if (run !== (en & por_n)) die("run must be en & por_n");
    if (!en && (state != ST_SLEEP || lock || fail || out_en || run))
      die("EN low but not SLEEP with run, out_en, lock, fail low");
    if (lock && (state != ST_TRACK || !out_en)) die("LOCK high outside TRACK or with out_en low");
    if (fail != (state == ST_FAIL)) die("fail must be high exactly in state FAIL");
    if (state == ST_FAIL && (lock || out_en)) die("FAIL with lock or out_en high");
    if (out_en && state != ST_TRACK) die("out_en high outside TRACK (CLK_OUT held low until LOCK)");
  end
end

// ---------------- stimulus helpers ----------------
task automatic dec; @(dec_ev); endtask
task automatic cycles(input integer n); repeat (n) @(posedge clk_in); endtask
// change en in the middle of CLK_IN's low phase
task automatic set_en(input reg v);
  begin
    @(negedge clk_in); #2.5; en = v;
    #0.5;
    if (!v && (state != ST_SLEEP || lock || fail || out_en || run))
      die("EN fell: SLEEP, run, out_en, lock, fail must follow at once (asynchronously)");
  end
endtask
// power-on reset with EN low: everything cleared
task automatic power_on;
  begin
    en = 1'b0; ck_free = 1'b0; ovr_fall = 0; ovr_rise = 0; dffw = 0;
    @(negedge clk_in); #2.5; por_n = 1'b0;
    cycles(3);
    if (outs(0) !== 0 || run !== 1'b0)
      die("POR: codes, selects, out_inv, out_en, lock, fail, state and run must be 0");
    @(negedge clk_in); #2.5; por_n = 1'b1;
    cycles(2);
  end
endtask

// ---------------- the algorithm's steps, as the contract states them ----------------
function integer nbits(input integer x);  // bits needed to write x (0 -> 0) = ceil(log2(x+1))
  integer b; begin b = 0; while ((x >> b) != 0) b = b + 1; nbits = b; end
endfunction
function integer dcc_range(input integer c1);  // R = c1 + c1/4 + 3, at most 127
  integer r; begin r = c1 + c1 / 4 + 3; dcc_range = r > 127 ? 127 : r; end
endfunction
function integer max3(input integer x); max3 = x > 3 ? x : 3; endfunction

integer t_wake, t_dll, t_dcc, t_phase, t_lock;   // ne at each step's end (cycle counts)
integer r_ndcc;                                   // DCC decisions of the last do_dcc

// EN rises (cold path expected): E1 is WAKE, E2 sets LEVEL(0)'s probe.
task automatic wake_cold;
  begin
    set_en(1'b1);
    @(posedge ck); #1;
    if (state != ST_WAKE) die("after the first ck edge following EN, state must be WAKE");
    if (!run) die("run must be high in WAKE (the line fills)");
    dec;
    if (ne != 2) die("internal: first decision edge is not E2");
    if (state == ST_WAKE) die("still WAKE at the 2nd ck edge after EN (wake_cycles must be 2)");
    t_wake = ne;
  end
endtask

// a LEVEL(K) probe must be set now (cold path: DLL at the level's top, DDCC at its nominal
// code 1, duty_sel 0 (the polarity is chosen at the SAR's end), sampled DFFs)
task automatic check_level_probe(input integer K);
  begin
    expect_eq($sformatf("LEVEL(%0d) state", K), state, ST_LEVEL);
    expect_eq($sformatf("LEVEL(%0d) dll_coarse", K), dll_coarse, (1 << (4 + K)) - 1);
    expect_eq($sformatf("LEVEL(%0d) dll_fine", K), dll_fine, 0);
    expect_eq($sformatf("LEVEL(%0d) DDCC code (nominal code 1 = 1 tap)", K), code_s(0), DDCC_NOM);
    expect_eq($sformatf("LEVEL(%0d) fine_rise (sampled DFF)", K), fine_rise, 0);
    expect_eq($sformatf("LEVEL(%0d) fine_fall (sampled DFF)", K), fine_fall, 0);
    expect_eq($sformatf("LEVEL(%0d) phase_sel", K), phase_sel, 0);
    expect_eq($sformatf("LEVEL(%0d) duty_sel (0 during the search)", K), duty_sel, 0);
    expect_eq($sformatf("LEVEL(%0d) run", K), run, 1);
  end
endtask

// LEVEL(0..4) from the LEVEL(0) probe; returns K (5: FAIL) and the DFF readings of both pairs
// at the level's top (the smallest late code when the SAR reads every trial early)
task automatic do_level(output integer K, output reg lf, output reg lr);
  integer k;
  begin
    K = 5; lf = 0; lr = 0;
    for (k = 0; k <= 4 && K == 5; k = k + 1) begin
      check_level_probe(k);
      dec;
      if (u_fall || u_rise) begin
        expect_eq($sformatf("LEVEL(%0d) a pair late (%0s): next state SAR", k,
                            u_fall && u_rise ? "both" : u_fall ? "falling" : "rising"), state, ST_SAR);
        expect_eq($sformatf("LEVEL(%0d) a pair late: duty_sel stays 0", k), duty_sel, 0);
        K = k; lf = u_fall; lr = u_rise;
      end else if (k == 4) begin
        expect_eq("LEVEL(4) both early: state FAIL", state, ST_FAIL);
      end
    end
  end
endtask

// SAR(K) from its first trial, then JUDGE.  lf, lr: the readings at the level's top.
// Returns c (the SAR result), ds (the polarity chosen), jc (the JUDGE's probe code), c1 (the
// first-lock code) and whether the judgement passed (passed: state DCC now; failed (only at
// K = 0 with no early code tested): the caller checks the retry / FAIL).  jovr (2'b1x) forces
// the falling sense amplifier's answer at the judgement to jovr[0].
// chkds: check duty_sel = 0 during the trials (the first SAR after LEVEL).
integer r_jc;
task automatic do_sar(input integer K, input reg lf, input reg lr, input reg [1:0] jovr, input reg chkds,
                      output integer c, output reg ds, output integer c1, output reg judged);
  integer base, n, i, b, bit_, jc, off, t;
  reg sf, sr, untested;
  begin
    base = (K == 0) ? 0 : (1 << (3 + K)) - 1;
    n = (K == 0) ? 4 : 3 + K;
    b = 0; sf = lf; sr = lr;
    for (i = n - 1; i >= 0; i = i - 1) begin
      bit_ = 1 << i;
      expect_eq($sformatf("SAR(%0d) bit %0d: state", K, i), state, ST_SAR);
      expect_eq($sformatf("SAR(%0d) bit %0d: dll_coarse (base %0d + trial %0d)", K, i, base, b | bit_),
                dll_coarse, base + (b | bit_));
      expect_eq($sformatf("SAR(%0d) bit %0d: dll_fine", K, i), dll_fine, 0);
      expect_eq($sformatf("SAR(%0d) bit %0d: DDCC code (nominal 1)", K, i), code_s(0), DDCC_NOM);
      expect_eq($sformatf("SAR(%0d) bit %0d: fine_fall (sampled DFF)", K, i), fine_fall, 0);
      expect_eq($sformatf("SAR(%0d) bit %0d: fine_rise (sampled DFF)", K, i), fine_rise, 0);
      expect_eq($sformatf("SAR(%0d) bit %0d: phase_sel", K, i), phase_sel, 0);
      if (chkds) expect_eq($sformatf("SAR(%0d) bit %0d: duty_sel 0 during the search", K, i), duty_sel, 0);
      dec;
      if (u_fall || u_rise) begin sf = u_fall; sr = u_rise; end   // late trials only decrease:
      else b = b | bit_;                                           // the last one is c+1
    end
    c = base + b;
    untested = (K == 0 && b == 0);
    ds = sr && !sf;                   // the rising pair alone late at c+1: the rising pair is shorter
    off = ds ? 2 : 0;
    jc = untested ? off : c + 1 + off;
    r_jc = jc;
    expect_eq($sformatf("JUDGE after SAR(%0d) = %0d: state", K, c), state, ST_JUDGE);
    expect_eq($sformatf("JUDGE after SAR(%0d) = %0d: duty_sel (c+1 late: falling %0d, rising %0d)", K, c, sf, sr),
              duty_sel, ds);
    expect_eq($sformatf("JUDGE after SAR(%0d) = %0d, duty_sel %0d: dll_coarse (%0s)", K, c, ds,
                        untested ? "untested base: code 0 (+2)" : "c+1 (+2)"), dll_coarse, jc);
    expect_eq($sformatf("JUDGE after SAR(%0d): dll_fine", K), dll_fine, 0);
    expect_eq($sformatf("JUDGE after SAR(%0d): DDCC code (nominal 1)", K), code_s(0), DDCC_NOM);
    expect_eq($sformatf("JUDGE after SAR(%0d): fine_fall (sense amplifier)", K), fine_fall, 1);
    expect_eq($sformatf("JUDGE after SAR(%0d): phase_sel", K), phase_sel, 0);
    ovr_fall = jovr;
    dec;
    ovr_fall = 2'b00;
    if (untested) begin
      judged = !u_fall; c1 = off;
    end else begin
      judged = 1; c1 = u_fall ? c + off : c + 1 + off;
    end
    if (judged) begin
      expect_eq($sformatf("JUDGE at %0d (%0s) passed: next state DCC", jc, u_fall ? "late" : "early"), state, ST_DCC);
      expect_eq("after JUDGE: duty_sel kept", duty_sel, ds);
      // c1 is seen in the DCC's first probe: DDCC (R+1)/2, DLL 8*(c1 + (R+1)/2 - 1) + 4 (fl trial 4),
      // unless that is beyond the DLL's range (no code given by the contract: tb_sar reports it)
      t = (dcc_range(c1) + 1) / 2;
      expect_eq($sformatf("first DCC probe after JUDGE (c1 = %0d): ddcc_coarse", c1), ddcc_coarse, t);
      if (8 * (c1 + t - 1) + 4 <= 2047)
        expect_eq($sformatf("first DCC probe after JUDGE: DLL code 8*(c1 + %0d - 1) + 4, c1 = %0d", t, c1),
                  code_c(0), 8 * (c1 + t - 1) + 4);
    end
  end
endtask

// DCC: the DDCC coarse code s by a binary search over 0..R (R = c1 + c1/4 + 3, at most 127),
// trial (lo+hi+1)/2 on the rising pair's sampled DFF (late: hi = trial-1, else lo = trial)
// until lo = hi; the DLL fed forward, C = 8*(c1 + s_trial - 1) + fl; in the first 3 decisions
// the 3-bit DLL fine search fl on the falling pair's sense amplifier; max(search, 3) decisions.
// Then FINE: 3 decisions, the 3-bit DDCC fine search fd on the rising sense amplifier,
// C = 8*(c1+s-1) + fl + fd.  Returns s, fd, fl (r_ndcc: DCC decisions).
task automatic do_dcc(input integer c1, input reg ds, output integer s, output integer fd, output integer fl);
  integer R, lo, hi, k, i, bit_, t, lbit, lt;
  begin
    R = dcc_range(c1);
    lo = 0; hi = R; fl = 0; k = 0;
    while (lo < hi || k < 3) begin
      if (k > 10) die("internal: DCC reference model runs away");
      t = (lo < hi) ? (lo + hi + 1) / 2 : lo;
      lbit = (k < 3) ? (4 >> k) : 0;       // DLL fine bit of this decision (0: search done)
      lt = fl | lbit;
      expect_eq($sformatf("DCC decision %0d: state (search %0d..%0d)", k, lo, hi), state, ST_DCC);
      if (k == 0) expect_eq($sformatf("DCC first probe: half the range R = %0d (c1 = %0d)", R, c1), ddcc_coarse, (R + 1) / 2);
      expect_eq($sformatf("DCC decision %0d (R = %0d for c1 = %0d, lo %0d, hi %0d): ddcc_coarse", k, R, c1, lo, hi),
                ddcc_coarse, t);
      expect_eq($sformatf("DCC decision %0d: ddcc_fine", k), ddcc_fine, 0);
      expect_eq($sformatf("DCC decision %0d: DLL code C = 8*(c1 + s_trial - 1) + fl = 8*(%0d + %0d - 1) + %0d", k, c1, t, lt),
                code_c(0), 8 * (c1 + t - 1) + lt);
      if (lo < hi) expect_eq($sformatf("DCC decision %0d: fine_rise (sampled DFF)", k), fine_rise, 0);
      if (k < 3)   expect_eq($sformatf("DCC decision %0d: fine_fall (DLL fine search, sense amplifier)", k), fine_fall, 1);
      expect_eq($sformatf("DCC decision %0d: phase_sel", k), phase_sel, 0);
      expect_eq($sformatf("DCC decision %0d: duty_sel kept", k), duty_sel, ds);
      dec;
      if (lo < hi) begin
        if (u_rise) hi = t - 1; else lo = t;
      end
      if (k < 3 && !u_fall) fl = lt;
      k = k + 1;
    end
    s = lo; r_ndcc = k;
    if (k > max3(nbits(R)))
      die($sformatf("internal: DCC took %0d decisions, more than max(ceil(log2(R+1)), 3) = %0d", k, max3(nbits(R))));
    fd = 0;
    for (i = 2; i >= 0; i = i - 1) begin
      bit_ = 1 << i;
      expect_eq($sformatf("FINE bit %0d: state (after %0d DCC decisions, R = %0d)", i, k, R), state, ST_FINE);
      expect_eq($sformatf("FINE bit %0d: fine_rise (sense amplifier)", i), fine_rise, 1);
      expect_eq($sformatf("FINE bit %0d: ddcc_coarse (= s)", i), ddcc_coarse, s);
      expect_eq($sformatf("FINE bit %0d: ddcc_fine trial", i), ddcc_fine, fd | bit_);
      expect_eq($sformatf("FINE bit %0d: DLL code 8*(c1+s-1) + fl + fd = 8*(%0d+%0d-1) + %0d + %0d", i, c1, s, fl, fd | bit_),
                code_c(0), 8 * (c1 + s - 1) + fl + (fd | bit_));
      expect_eq($sformatf("FINE bit %0d: phase_sel", i), phase_sel, 0);
      expect_eq($sformatf("FINE bit %0d: duty_sel kept", i), duty_sel, ds);
      dec;
      if (!u_rise) fd = fd | bit_;
    end
    expect_eq("after FINE: next state PHASE", state, ST_PHASE);
  end
endtask

// the pre-move target c of PHASE (contract 6); r = the DLL coarse code at the DCC lock;
// half: the half-period choice (c < 8: c += (2r + INS2)/2)
function integer premove_c(input reg ds, input integer c1, input integer r);
  integer c; begin
    c = ds ? c1 - 1 - PREMOVE : r - PREMOVE;
    if (c < 8) c = c + (2 * r + INS2) / 2;
    premove_c = c;
  end
endfunction
function premove_half(input reg ds, input integer c1, input integer r);
  premove_half = (ds ? c1 - 1 - PREMOVE : r - PREMOVE) < 8;
endfunction

// PHASE (4-bit coarse search around c on the DFF) and PHASEF (3-bit fine, sense amplifier);
// out_inv = duty_sel XOR half from the pre-move on
task automatic do_phase(input integer c, input reg ds, input reg half, input integer sd,
                        output integer cf, output reg bracketed);
  integer i, bit_, b, f;
  begin
    b = 0;
    for (i = 3; i >= 0; i = i - 1) begin
      bit_ = 1 << i;
      expect_eq($sformatf("PHASE bit %0d: state", i), state, ST_PHASE);
      expect_eq($sformatf("PHASE bit %0d: phase_sel", i), phase_sel, 1);
      expect_eq($sformatf("PHASE bit %0d: fine_rise (sampled DFF)", i), fine_rise, 0);
      expect_eq($sformatf("PHASE bit %0d: dll_coarse = c-8+trial, c = %0d", i, c), dll_coarse, c - 8 + (b | bit_));
      expect_eq($sformatf("PHASE bit %0d: DDCC frozen", i), code_s(0), sd);
      expect_eq($sformatf("PHASE bit %0d: duty_sel kept", i), duty_sel, ds);
      expect_eq($sformatf("PHASE bit %0d: out_inv = duty_sel %0d XOR half %0d", i, ds, half), out_inv, ds ^ half);
      dec;
      if (!u_rise) b = b | bit_;
    end
    f = 0;
    for (i = 2; i >= 0; i = i - 1) begin
      bit_ = 1 << i;
      expect_eq($sformatf("PHASEF bit %0d: state", i), state, ST_PHASEF);
      expect_eq($sformatf("PHASEF bit %0d: phase_sel", i), phase_sel, 1);
      expect_eq($sformatf("PHASEF bit %0d: fine_rise (sense amplifier)", i), fine_rise, 1);
      expect_eq($sformatf("PHASEF bit %0d: dll_coarse (coarse result)", i), dll_coarse, c - 8 + b);
      expect_eq($sformatf("PHASEF bit %0d: dll_fine trial", i), dll_fine, f | bit_);
      expect_eq($sformatf("PHASEF bit %0d: DDCC frozen", i), code_s(0), sd);
      expect_eq($sformatf("PHASEF bit %0d: out_inv = duty_sel %0d XOR half %0d", i, ds, half), out_inv, ds ^ half);
      dec;
      if (!u_rise) f = f | bit_;
    end
    cf = 8 * (c - 8 + b) + f;
    bracketed = (b != 0 && b != 15);
    expect_eq("after PHASEF: state TRACK", state, ST_TRACK);
    expect_eq($sformatf("after PHASEF: DLL code (coarse result %0d, fine %0d)", c - 8 + b, f), code_c(0), cf);
    expect_eq($sformatf("after PHASEF: lock (coarse result %0s)", bracketed ? "bracketed" : "at an end of its range"),
              lock, bracketed);
    expect_eq("after PHASEF: out_en = lock", out_en, bracketed);
    expect_eq("after PHASEF: out_inv kept", out_inv, ds ^ half);
    expect_eq("after PHASEF: duty_sel kept", duty_sel, ds);
  end
endtask

// TRACK, n decisions: C -= 1 on late, += 1 on early; LOCK rises (if low) when two consecutive
// decisions differ; 8 consecutive decisions of one sign: lock = 0 and a new cold search.
// last: sign of the previous TRACK decision (-1 late, +1 early, 0 none); run: its run length.
// Returns lost = 1 when the lost-lock decision happened (then stops early).
task automatic do_track(input integer n, input integer sd, inout integer last, inout integer runlen,
                        output reg lost);
  integer i, c0, sgn;
  reg lk0, oi0, ds0;
  begin
    lost = 0;
    for (i = 0; i < n && !lost; i = i + 1) begin
      expect_eq("TRACK: state", state, ST_TRACK);
      expect_eq("TRACK: phase_sel", phase_sel, 1);
      expect_eq("TRACK: fine_rise (sense amplifier)", fine_rise, 1);
      expect_eq("TRACK: DDCC frozen", code_s(0), sd);
      c0 = code_c(0); lk0 = lock; oi0 = out_inv; ds0 = duty_sel;
      dec;
      sgn = u_rise ? -1 : 1;
      runlen = (sgn == last) ? runlen + 1 : 1;
      if (runlen >= 8) begin
        lost = 1;
        expect_eq("8 decisions of one sign: lock", lock, 0);
        if (state == ST_TRACK) die("8 decisions of one sign: still TRACK (a new search expected)");
      end else begin
        expect_eq($sformatf("TRACK step (%0s): DLL code", u_rise ? "late, -1" : "early, +1"), code_c(0), c0 + sgn);
        expect_eq("TRACK: state", state, ST_TRACK);
        expect_eq("TRACK: out_inv kept", out_inv, oi0);
        expect_eq("TRACK: duty_sel kept", duty_sel, ds0);
        if (lk0) expect_eq("TRACK: lock stays high", lock, 1);
        else expect_eq($sformatf("TRACK: lock (previous decision %0d, this %0d)", last, sgn), lock, last != 0 && last != sgn);
        expect_eq("TRACK: out_en = lock", out_en, lock);
      end
      last = sgn;
    end
  end
endtask

// after a lost-lock / FAIL-retry decision: WAKE's cold path, i.e. LEVEL(0)'s probe now (or
// after WAKE)
task automatic expect_cold_restart;
  integer k;
  begin
    for (k = 0; k < 2 && state == ST_WAKE; k = k + 1) dec;
    expect_eq("new search: state LEVEL", state, ST_LEVEL);
    check_level_probe(0);
  end
endtask

// a whole cold lock from EN's rise (from_en) or from a LEVEL(0) probe already set; returns the
// codes and the counts (t_* hold ne marks).  The phase target P = 8*c + p_off (or p_off if p_abs).
integer r_K, r_c, r_c1, r_s, r_fd, r_fl, r_cd, r_pc, r_cf, r_tries;
reg     r_ds, r_half, r_br, r_lf, r_lr;
task automatic lock_cold(input reg from_en, input integer p_off, input reg p_abs);
  reg judged;
  integer tries;
  begin
    if (from_en) wake_cold;
    t_wake = ne;
    do_level(r_K, r_lf, r_lr);
    if (r_K > 4) die("FAIL reached in a lock_cold run (bench setup)");
    judged = 0;
    for (tries = 0; tries < 2 && !judged; tries = tries + 1) begin
      do_sar(r_K, r_lf, r_lr, 2'b00, tries == 0, r_c, r_ds, r_c1, judged);
      if (!judged && tries == 0) expect_eq("failed judgement: SAR restarts", state, ST_SAR);
    end
    r_tries = tries;
    if (!judged) die("bench setup: judgement failed in a lock_cold run");
    t_dll = ne;
    do_dcc(r_c1, r_ds, r_s, r_fd, r_fl);
    t_dcc = ne;
    r_cd = 8 * (r_c1 + r_s - 1) + r_fl + r_fd;
    r_pc = premove_c(r_ds, r_c1, r_cd >> 3);
    r_half = premove_half(r_ds, r_c1, r_cd >> 3);
    P = p_abs ? p_off : 8 * r_pc + p_off;   // the phase target, relative to the pre-move point
    do_phase(r_pc, r_ds, r_half, 8 * r_s + r_fd, r_cf, r_br);
    t_phase = ne;
  end
endtask
