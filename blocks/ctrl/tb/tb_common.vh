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
//   the DDCC passes X's rising edge through its base tap and the falling edge through S, so
//   X's high time is Xh = Heff + S - 8 (code 1 = 8 is the nominal width, code 0 narrows a tap);
//   falling pair target Tf = Xh        (Y falls a line delay after X rises; ref: X's fall)
//   rising pair target  Tr = T - Xh = Heff + Leff - Xh   (phase_sel = 0: Y rises a line delay
//                                         after X falls; ref: X's next rise)
//                       Tr = P         (phase_sel = 1: rep(CLK_OUT) against ck)
//   At S = 8 the rising target of the input (Lraw) is the falling target of the inverted input:
//   the polarity switch keeps the code (contract 4).
//   sense amplifier: late iff C >= T;  sampled DFF: late iff C >= T - dffw (dffw = 0: ideal;
//   dffw > 0 models the DFF's window hiding the side: it reads late up to dffw below T; < 0: it
//   reads early up to -dffw above T).  dffw_ph replaces dffw for the rising pair in phase mode.
//   Planted DDCC target (plant_on, phase_sel = 0): the rising pair reads late iff S >= plant_S,
//   whatever the DLL code (an ideal detector whose DDCC target is plant_S; used for the FINE
//   search and its check).
// Timing (contract: the detectors are read on the decision edge that ends the 2-cycle window):
// the answer for the codes set at a decision edge is driven from 1 ns after CLK_IN's falling
// edge in the window's 2nd cycle until 1 ns after the next decision edge; the rest of the
// window (the flush cycle and the 2nd cycle's falling edge itself) the outputs are random, so
// a controller reading them at any other time (a falling-edge retime, the flush edge) sees noise.
// Per pair, the detector kind selected during the window (fine_rise / fine_fall: 0 sampled DFF,
// 1 sense amplifier) gives its answer; the other kind gives the inverse, so reading the wrong
// one shows.  ovr_fall / ovr_rise (2'b1x) force the selected kind's answer to bit 0.
//
// Where the contract gives no value (the DLL fine code before the DCC's fl search starts, the
// DLL code after a failed PHASEF check, a check code outside a line's range), the benches do
// not check it; they report what they saw in "notes" (printed with PASS).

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
      if (msg == "" && cnotes(0) == "") $display("PASS %s", `TB_NAME);
      else $display("PASS %s  (%s%s)", `TB_NAME, msg, cnotes(0));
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
integer Hraw = 400, Lraw = 800, P = 0, dffw = 0, dffw_ph = 0, plant_S = 0;
reg plant_on = 1'b0;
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
function integer xhigh; input dummy;
  xhigh = (duty_sel ? Lraw : Hraw) + code_s(0) - DDCC_NOM;
endfunction
function integer tgt_fall; input dummy;
  tgt_fall = xhigh(0);
endfunction
function integer tgt_rise; input dummy;
  tgt_rise = phase_sel ? P : Hraw + Lraw - xhigh(0);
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
    a_rise = ovr_rise[1] ? ovr_rise[0] :
             (plant_on && !phase_sel) ? (code_s(0) >= plant_S) :
             (code_c(0) >= tgt_rise(0) - (fine_rise ? 0 : (phase_sel ? dffw_ph : dffw)));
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
    en = 1'b0; ck_free = 1'b0; ovr_fall = 0; ovr_rise = 0; dffw = 0; dffw_ph = 0; plant_on = 0;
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

// what the contract leaves open, as seen (reported with PASS by cnotes())
reg [7:0] seen_flpre = 8'h00;      // DLL fine codes seen in DCC decisions before the fl search
integer   n_flpre = 0;
string    onotes = "";             // other observations (codes outside a range, ...), distinct ones
integer   n_onotes = 0, n_onrep = 0;
string    onl[0:15];
task automatic onote(input string s);
  integer i; reg seen;
  begin
    seen = 0;
    for (i = 0; i < n_onotes && i < 16; i = i + 1) if (onl[i] == s) seen = 1;
    if (seen) n_onrep = n_onrep + 1;
    else begin
      if (n_onotes < 16) begin onl[n_onotes] = s; onotes = {onotes, "; ", s}; end
      n_onotes = n_onotes + 1;
    end
  end
endtask
function string cnotes(input integer dummy);
  string s; integer i;
  begin
    s = "";
    if (n_flpre) begin
      s = "; not given by the contract, seen: DLL fine before the DCC's fl search in {";
      for (i = 0; i < 8; i = i + 1) if (seen_flpre[i]) s = {s, $sformatf(" %0d", i)};
      s = {s, $sformatf(" } (%0d decisions)", n_flpre)};
    end
    if (n_onotes) s = {s, onotes, (n_onotes > 16) ? $sformatf("; (%0d more)", n_onotes - 16) : "",
                       n_onrep ? $sformatf(" (%0d repeats)", n_onrep) : ""};
    cnotes = s;
  end
endfunction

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

// the DCC's first probe, just after a passed JUDGE with first-lock code c1: DDCC (R+1)/2, DLL
// coarse c1 + (R+1)/2 - 1 (the feed-forward); its fine code is the fl search's first trial 4
// when R <= 7 (the fl search runs at once), else not given by the contract.  Beyond the DLL's
// coarse range (c1 + t - 1 > 255) the contract gives no code: reported.
task automatic check_dcc_first(input string what, input integer c1);
  integer R, t;
  begin
    R = dcc_range(c1); t = (R + 1) / 2;
    expect_eq($sformatf("%s: DCC first probe: state", what), state, ST_DCC);
    expect_eq($sformatf("%s: DCC first probe: ddcc_coarse = (R+1)/2, R = %0d (c1 = %0d)", what, R, c1), ddcc_coarse, t);
    expect_eq($sformatf("%s: DCC first probe: ddcc_fine", what), ddcc_fine, 0);
    if (c1 + t - 1 <= 255 && c1 + t - 1 >= 0)
      expect_eq($sformatf("%s: DCC first probe: dll_coarse = c1 + (R+1)/2 - 1 = %0d + %0d - 1", what, c1, t),
                dll_coarse, c1 + t - 1);
    else onote($sformatf("%s: DCC first probe's feed-forward coarse %0d + %0d - 1 is outside the DLL range 0..255, got %0d.%0d",
                         what, c1, t, dll_coarse, dll_fine));
    if (R <= 7) expect_eq($sformatf("%s: DCC first probe, R = %0d <= 7: dll_fine = the fl search's first trial 4", what, R),
                          dll_fine, 4);
  end
endtask

// SAR(K) from its first trial, then JUDGE.  lf, lr: the readings at the level's top.
// Returns c (the SAR result), ds (the polarity chosen), c1 (the first-lock code) and whether
// the judgement passed (passed: state DCC now; failed (only at K = 0 with no early code
// tested): the caller checks the retry / FAIL).  r_jc: the JUDGE's probe code.  jovr (2'b1x)
// forces the falling sense amplifier's answer at the judgement to jovr[0].
// chkds: check duty_sel = 0 during the trials (the first SAR after LEVEL).
integer r_jc;
task automatic do_sar(input integer K, input reg lf, input reg lr, input reg [1:0] jovr, input reg chkds,
                      output integer c, output reg ds, output integer c1, output reg judged);
  integer base, n, i, b, bit_, jc;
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
    jc = untested ? 0 : c + 1;        // the same code in either polarity (no move on the switch)
    r_jc = jc;
    expect_eq($sformatf("JUDGE after SAR(%0d) = %0d: state", K, c), state, ST_JUDGE);
    expect_eq($sformatf("JUDGE after SAR(%0d) = %0d: duty_sel (c+1 late: falling %0d, rising %0d)", K, c, sf, sr),
              duty_sel, ds);
    expect_eq($sformatf("JUDGE after SAR(%0d) = %0d, duty_sel %0d: dll_coarse (%0s, the same code in either polarity)",
                        K, c, ds, untested ? "untested base: code 0" : "c+1"), dll_coarse, jc);
    expect_eq($sformatf("JUDGE after SAR(%0d): dll_fine", K), dll_fine, 0);
    expect_eq($sformatf("JUDGE after SAR(%0d): DDCC code (nominal 1)", K), code_s(0), DDCC_NOM);
    expect_eq($sformatf("JUDGE after SAR(%0d): fine_fall (sense amplifier)", K), fine_fall, 1);
    expect_eq($sformatf("JUDGE after SAR(%0d): phase_sel", K), phase_sel, 0);
    ovr_fall = jovr;
    dec;
    ovr_fall = 2'b00;
    if (untested) begin
      judged = !u_fall; c1 = 0;
    end else begin
      judged = 1; c1 = u_fall ? c : c + 1;
    end
    if (judged) begin
      expect_eq($sformatf("JUDGE at %0d (%0s) passed: next state DCC", jc, u_fall ? "late" : "early"), state, ST_DCC);
      expect_eq("after JUDGE: duty_sel kept", duty_sel, ds);
      check_dcc_first($sformatf("after JUDGE (c1 = %0d)", c1), c1);
    end
  end
endtask

// the checked 3-bit fine tree (contract, after 8.): trial offsets from the coarse base in fine
// steps: 4; then 2 (late) or 6 (early); then 3 / 5 when the two went different ways (result
// 2..5), or the check when they went the same way: -6 after late, late (must read early:
// result 1) or 12 after early, early (must read late: result 7).
// tree_trial: the next trial offset after the readings so far (i = readings taken, r1, r2).
function integer tree_trial(input integer i, input reg r1, input reg r2);
  begin
    if (i == 0) tree_trial = 4;
    else if (i == 1) tree_trial = r1 ? 2 : 6;
    else if (r1 != r2) tree_trial = r1 ? 3 : 5;
    else tree_trial = r1 ? -6 : 12;
  end
endfunction
// result after the 3 readings; ok = 0 for a failed check
task automatic tree_result(input reg r1, input reg r2, input reg r3, output integer res, output reg ok,
                           output reg chk);
  begin
    chk = (r1 == r2);
    if (!chk) begin ok = 1; res = r1 ? (r3 ? 2 : 3) : (r3 ? 4 : 5); end
    else if (r1) begin ok = !r3; res = 1; end
    else begin ok = r3; res = 7; end
  end
endtask

// DCC: the DDCC coarse code s by a binary search over 0..R (R = c1 + c1/4 + 3, at most 127),
// trial (lo+hi+1)/2 on the rising pair's sampled DFF (late: hi = trial-1, else lo = trial)
// until lo = hi; the DLL fed forward, C = 8*(c1 + s_trial - 1) + fl; the plain 3-bit DLL fine
// search fl (trials 4, +-2, +-1, late clears) on the falling pair's sense amplifier in the DCC's
// last 3 decisions, from the first decision whose range has hi - lo <= 7 (at once when R <= 7).
// Then FINE: 3 decisions, the checked tree on the DDCC fine code (rising sense amplifier),
// DDCC S = 8s + trial (the checks: 8s - 4, 8s + 12), DLL C = 8*(c1-1) + S + fl.
// plant: from FINE's first probe on, the rising pair reads an ideal detector with DDCC target
// plant_S = 8s + plant_off (off again after FINE).
// Returns s, fd (the FINE result), fl, fine_ok (the check passed or no check: state PHASE; a
// failed check: the cold restart (LEVEL(0)'s probe) has been checked), r_ndcc, r_ftrials.
integer r_fchk_side;   // 0: no check, -1: the -6 check, +1: the 12 check
string  r_ftrials;
task automatic do_dcc(input integer c1, input reg ds, input reg plant, input integer plant_off,
                      output integer s, output integer fd, output integer fl, output reg fine_ok);
  integer R, lo, hi, k, i, t, lt, flk, off, S, C, j;
  reg r1, r2, r3, chk, exact;
  begin
    R = dcc_range(c1);
    lo = 0; hi = R; fl = 0; k = 0; flk = -1;
    while (flk < 3) begin
      if (k > 10) die("internal: DCC reference model runs away");
      if (flk < 0 && hi - lo <= 7) flk = 0;
      t = (lo < hi) ? (lo + hi + 1) / 2 : lo;
      expect_eq($sformatf("DCC decision %0d: state (search %0d..%0d)", k, lo, hi), state, ST_DCC);
      if (k == 0) expect_eq($sformatf("DCC first probe: half the range R = %0d (c1 = %0d)", R, c1), ddcc_coarse, (R + 1) / 2);
      expect_eq($sformatf("DCC decision %0d (R = %0d for c1 = %0d, lo %0d, hi %0d): ddcc_coarse", k, R, c1, lo, hi),
                ddcc_coarse, t);
      expect_eq($sformatf("DCC decision %0d: ddcc_fine", k), ddcc_fine, 0);
      if (c1 + t - 1 < 0 || c1 + t - 1 > 255) begin
        onote($sformatf("DCC decision %0d: feed-forward coarse %0d + %0d - 1 outside the DLL range, got %0d.%0d",
                        k, c1, t, dll_coarse, dll_fine));
      end else if (flk >= 0) begin
        lt = fl | (4 >> flk);
        expect_eq($sformatf("DCC decision %0d, fl search step %0d: DLL code C = 8*(c1 + s_trial - 1) + fl = 8*(%0d + %0d - 1) + %0d",
                            k, flk, c1, t, lt), code_c(0), 8 * (c1 + t - 1) + lt);
        expect_eq($sformatf("DCC decision %0d: fine_fall (DLL fl search, sense amplifier)", k), fine_fall, 1);
      end else begin
        expect_eq($sformatf("DCC decision %0d (before the fl search, range %0d..%0d): dll_coarse = c1 + s_trial - 1 = %0d + %0d - 1",
                            k, lo, hi, c1, t), dll_coarse, c1 + t - 1);
        seen_flpre[dll_fine] = 1'b1; n_flpre = n_flpre + 1;
      end
      if (lo < hi) expect_eq($sformatf("DCC decision %0d: fine_rise (sampled DFF)", k), fine_rise, 0);
      expect_eq($sformatf("DCC decision %0d: phase_sel", k), phase_sel, 0);
      expect_eq($sformatf("DCC decision %0d: duty_sel kept", k), duty_sel, ds);
      dec;
      if (lo < hi) begin
        if (u_rise) hi = t - 1; else lo = t;
      end
      if (flk >= 0) begin
        if (!u_fall) fl = lt;
        flk = flk + 1;
      end
      k = k + 1;
    end
    if (lo != hi) die($sformatf("internal: DCC's fl search ended with the coarse range %0d..%0d open", lo, hi));
    s = lo; r_ndcc = k;
    if (k > max3(nbits(R)))
      die($sformatf("internal: DCC took %0d decisions, more than max(ceil(log2(R+1)), 3) = %0d", k, max3(nbits(R))));
    // FINE
    if (plant) begin plant_S = 8 * s + plant_off; plant_on = 1; end
    r1 = 0; r2 = 0; r3 = 0; r_ftrials = "";
    for (i = 0; i < 3; i = i + 1) begin
      off = tree_trial(i, r1, r2);
      r_ftrials = {r_ftrials, $sformatf("%0s%0d", i ? "," : "", off)};
      S = 8 * s + off;
      C = 8 * (c1 - 1) + S + fl;
      expect_eq($sformatf("FINE decision %0d (trial %0d): state (after %0d DCC decisions, R = %0d)", i, off, k, R), state, ST_FINE);
      expect_eq($sformatf("FINE decision %0d: fine_rise (sense amplifier)", i), fine_rise, 1);
      expect_eq($sformatf("FINE decision %0d: phase_sel", i), phase_sel, 0);
      expect_eq($sformatf("FINE decision %0d: duty_sel kept", i), duty_sel, ds);
      if (S < 0 || S > 1023 || C < 0 || C > 2047)
        onote($sformatf("FINE trial %0d at s = %0d: DDCC 8s%0s%0d = %0d or DLL %0d outside the range, got DDCC %0d.%0d DLL %0d.%0d",
                        off, s, off < 0 ? "" : "+", off, S, C, ddcc_coarse, ddcc_fine, dll_coarse, dll_fine));
      else begin
        expect_eq($sformatf("FINE decision %0d: DDCC code 8s + trial = 8*%0d + %0d (coarse %0d fine %0d)", i, s, off, S >> 3, S & 7),
                  code_s(0), S);
        expect_eq($sformatf("FINE decision %0d: DLL code 8*(c1-1) + S + fl = 8*(%0d-1) + %0d + %0d", i, c1, S, fl),
                  code_c(0), C);
      end
      dec;
      if (i == 0) r1 = u_rise; else if (i == 1) r2 = u_rise; else r3 = u_rise;
    end
    plant_on = 0;
    tree_result(r1, r2, r3, fd, fine_ok, chk);
    r_fchk_side = chk ? (r1 ? -1 : 1) : 0;
    if (fine_ok) begin
      expect_eq($sformatf("after FINE (trials %s, result %0d): next state PHASE", r_ftrials, fd), state, ST_PHASE);
      expect_eq($sformatf("after FINE (trials %s): DDCC code 8s + result = 8*%0d + %0d", r_ftrials, s, fd), code_s(0), 8 * s + fd);
      expect_eq("after FINE: duty_sel kept", duty_sel, ds);
    end else begin
      expect_eq($sformatf("after FINE (trials %s, the check %0d read %0s): lock", r_ftrials, r1 ? -6 : 12, r3 ? "late" : "early"), lock, 0);
      if (state == ST_PHASE) die($sformatf("FINE's check (%0d) failed but the search went on to PHASE (a restart from the cold path expected)",
                                           r1 ? -6 : 12));
      expect_cold_restart;
    end
  end
endtask

// the pre-move target c of PHASE (contract 6); r = the DLL coarse code at the DCC lock;
// half: the half-period choice (c < 8: c += (2r + INS2)/2)
function integer premove_c(input reg ds, input integer c1, input integer r);
  integer c; begin
    c = ds ? c1 - PREMOVE : r - PREMOVE;
    if (c < 8) c = c + (2 * r + INS2) / 2;
    premove_c = c;
  end
endfunction
function premove_half(input reg ds, input integer c1, input integer r);
  premove_half = (ds ? c1 - PREMOVE : r - PREMOVE) < 8;
endfunction

// PHASE (4-bit coarse search around c on the DFF) and PHASEF (the checked fine tree on the sense
// amplifier; checks at 8*cb - 4 and 8*cb + 12, cb the coarse result); out_inv = duty_sel XOR
// half from the pre-move on.  pshift: the phase target moves by pshift after the coarse search
// (a planted disturbance).  LOCK at the end when the coarse result is bracketed (not at an end
// of c-8..c+7) and the fine check (if any) passed; the code then is 8*cb + result, or after a
// passed check on the check's side: 8*(cb-1)+7 or 8*(cb+1).  Without LOCK: TRACK, lock and
// out_en low (the code after a failed check is not given by the contract: reported).
// Returns cf (the code after PHASEF), bracketed, r_pok (check passed or none), r_plast (the last
// PHASEF reading: 1 late), r_pchk_side, r_ptrials.
reg     r_pok, r_plast;
integer r_pchk_side, r_pcb, r_pres;
string  r_ptrials;
task automatic do_phase(input integer c, input reg ds, input reg half, input integer sd, input integer pshift,
                        output integer cf, output reg bracketed);
  integer i, bit_, b, off, C, cb, res, want;
  reg r1, r2, r3, ok, chk, lk;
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
      expect_eq($sformatf("PHASE bit %0d: lock", i), lock, 0);
      dec;
      if (!u_rise) b = b | bit_;
    end
    cb = c - 8 + b; r_pcb = cb;
    bracketed = (b != 0 && b != 15);
    P = P + pshift;
    r1 = 0; r2 = 0; r3 = 0; r_ptrials = "";
    for (i = 0; i < 3; i = i + 1) begin
      off = tree_trial(i, r1, r2);
      r_ptrials = {r_ptrials, $sformatf("%0s%0d", i ? "," : "", off)};
      C = 8 * cb + off;
      expect_eq($sformatf("PHASEF decision %0d (trial %0d): state", i, off), state, ST_PHASEF);
      expect_eq($sformatf("PHASEF decision %0d: phase_sel", i), phase_sel, 1);
      expect_eq($sformatf("PHASEF decision %0d: fine_rise (sense amplifier)", i), fine_rise, 1);
      if (C < 0 || C > 2047)
        onote($sformatf("PHASEF trial %0d at coarse %0d: DLL %0d outside the range, got %0d.%0d", off, cb, C, dll_coarse, dll_fine));
      else
        expect_eq($sformatf("PHASEF decision %0d: DLL code 8*cb + trial = 8*%0d + %0d (coarse %0d fine %0d)", i, cb, off, C >> 3, C & 7),
                  code_c(0), C);
      expect_eq($sformatf("PHASEF decision %0d: DDCC frozen", i), code_s(0), sd);
      expect_eq($sformatf("PHASEF decision %0d: out_inv = duty_sel %0d XOR half %0d", i, ds, half), out_inv, ds ^ half);
      expect_eq($sformatf("PHASEF decision %0d: lock", i), lock, 0);
      dec;
      if (i == 0) r1 = u_rise; else if (i == 1) r2 = u_rise; else r3 = u_rise;
    end
    tree_result(r1, r2, r3, res, ok, chk);
    r_pok = ok; r_plast = r3; r_pres = res;
    r_pchk_side = chk ? (r1 ? -1 : 1) : 0;
    lk = bracketed && ok;
    want = !chk ? 8 * cb + res : (r1 ? 8 * (cb - 1) + 7 : 8 * (cb + 1));
    cf = code_c(0);
    expect_eq("after PHASEF: state TRACK", state, ST_TRACK);
    expect_eq($sformatf("after PHASEF: lock (coarse result %0d %0s, fine trials %s %0s)", cb,
                        bracketed ? "bracketed" : "at an end of its range", r_ptrials,
                        !chk ? "(no check)" : ok ? "(check passed)" : "(check failed)"), lock, lk);
    expect_eq("after PHASEF: out_en = lock", out_en, lk);
    if (lk)
      expect_eq($sformatf("after PHASEF with LOCK: DLL code (coarse %0d, trials %s: %0s)", cb, r_ptrials,
                          !chk ? "8*cb + result" : r1 ? "the -6 check's side 8*(cb-1)+7" : "the 12 check's side 8*(cb+1)"),
                code_c(0), want);
    else if (ok)
      onote($sformatf("PHASEF without LOCK (unbracketed, trials %s, check passed): code %0d (8*cb+result = %0d, check side %0d)",
                      r_ptrials, cf, 8 * cb + res, want));
    else
      onote($sformatf("PHASEF check failed (trials %s at coarse %0d): code %0d", r_ptrials, cb, cf));
    expect_eq("after PHASEF: out_inv kept", out_inv, ds ^ half);
    expect_eq("after PHASEF: duty_sel kept", duty_sel, ds);
    expect_eq("after PHASEF: DDCC frozen", code_s(0), sd);
  end
endtask

// TRACK, n decisions: C -= 1 on late, += 1 on early, except the decision that raises LOCK (lock
// low and the previous decision of the other sign), which holds the code; 8 consecutive
// decisions of one sign: lock = 0 and a new cold search.  last: sign of the previous TRACK
// decision (-1 late, +1 early, 0 none; after a wake the last one before the sleep); runlen: its
// run length.  Returns lost = 1 when the lost-lock decision happened (then stops early);
// r_tlock = 1 when this call raised LOCK (r_tlock_code: the held code).
reg     r_tlock;
integer r_tlock_code;
task automatic do_track(input integer n, input integer sd, inout integer last, inout integer runlen,
                        output reg lost);
  integer i, c0, sgn;
  reg lk0, oi0, ds0, rise;
  begin
    lost = 0; r_tlock = 0;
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
        rise = !lk0 && last != 0 && last != sgn;
        expect_eq("TRACK: state", state, ST_TRACK);
        if (lk0) expect_eq("TRACK: lock stays high", lock, 1);
        else expect_eq($sformatf("TRACK: lock (previous decision %0d, this %0d)", last, sgn), lock, rise);
        if (rise) begin
          expect_eq($sformatf("TRACK: the decision that raises LOCK (%0s after %0s) holds the DLL code", sgn < 0 ? "late" : "early",
                              last < 0 ? "late" : "early"), code_c(0), c0);
          r_tlock = 1; r_tlock_code = c0;
        end else
          expect_eq($sformatf("TRACK step (%0s): DLL code", u_rise ? "late, -1" : "early, +1"), code_c(0), c0 + sgn);
        expect_eq("TRACK: out_inv kept", out_inv, oi0);
        expect_eq("TRACK: duty_sel kept", duty_sel, ds0);
        expect_eq("TRACK: out_en = lock", out_en, lock);
      end
      last = sgn;
    end
  end
endtask

// after a lost-lock / FAIL-retry / failed-check decision: the cold path, i.e. LEVEL(0)'s probe
// now (or after WAKE)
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
  reg judged, fok;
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
    do_dcc(r_c1, r_ds, 1'b0, 0, r_s, r_fd, r_fl, fok);
    if (!fok) die("bench setup: FINE's check failed in a lock_cold run");
    t_dcc = ne;
    r_cd = 8 * (r_c1 + r_s - 1) + r_fl + r_fd;
    r_pc = premove_c(r_ds, r_c1, r_cd >> 3);
    r_half = premove_half(r_ds, r_c1, r_cd >> 3);
    P = p_abs ? p_off : 8 * r_pc + p_off;   // the phase target, relative to the pre-move point
    do_phase(r_pc, r_ds, r_half, 8 * r_s + r_fd, 0, r_cf, r_br);
    t_phase = ne;
  end
endtask
