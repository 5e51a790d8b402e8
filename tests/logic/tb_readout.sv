`timescale 1ns / 1ps
// Self-checking bench of rtl/readout.sv (Icarus, iverilog -g2012).
// Checks, tick by tick, the phase sequence of every mode against the table
// written out below as strings, the row order, the priming masks on every
// entry, the test ramps (codes, half, reference phase on code 0 / half 0,
// first trip codes, stop rule, no-trip at 31, start_code) against a
// behavioural column (a comparator that trips above a given level), and a
// reset test that counts unknown outputs.  Prints "failures = N" and
// "unknown_after_reset = N" and exits through $finish.
module tb_readout;

  // ---- DUT -----------------------------------------------------------------
  logic       clk = 1'b0, rst_n;
  logic [1:0] mode, event_in;
  logic       run;
  logic [4:0] start_code;
  logic [7:0] gap;
  logic [3:0] rst, sp, seln, selp;
  logic rst_ab, mod, phw, phl, wr, tseln, tselp, ca, cb, cx, az, thp, clk_cmp;
  logic [4:0] code, trip0, trip1, trip0h, trip1h;
  logic half, tsrc_en, ev_valid, ev_masked, done, fstart;
  logic [1:0] ev, ev_row, notrip, notriph, pe;

  readout dut (.*);

  always #125 clk = ~clk;  // 4 MHz

  localparam logic [1:0] M_I = 2'b00, M_T = 2'b01, M_C = 2'b10, M_X = 2'b11;

  int failures = 0;
  int unknown_after_reset = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30) $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // ---- expected slot sequences (doc/interfaces.md, corrected lengths) --------
  //  S sel, W W_sig, L L_sig, P write, R reset, l L_ref, w W_ref, K strobe,
  //  Q reset PD (T, after the strobe, row deselected)
  function automatic string seq_of(input logic [1:0] m);
    case (m)
      M_T: return "SWWWWWWLLLLLLPPPPPPPPPPllllllwwwwwwKQQ";
      M_I: return "SLLLLLLRRPPPPPPPPPPwwwwwwK";
      default: return "SWWWWWWLLLLLLRRllllllwwwwwwK";
    endcase
  endfunction

  // ---- behavioural column ----------------------------------------------------
  // Test mode: the signal difference in half-LSB units is 2*code - half (step
  // tap minus base tap); a column trips when it exceeds thr_h[c].  Pixel modes:
  // a pseudo-random event pattern, new at each strobe.
  int         thr_h[2];
  logic [4:0] sig_code;
  logic       sig_half;
  logic [7:0] lfsr = 8'h5a;
  always @(posedge clk) begin
    if (tseln && az && ca) begin sig_code = code; sig_half = half; end
  end
  always @(posedge clk_cmp) begin
    #40;  // comparator and ls_dn delay
    if (tsrc_en) begin
      for (int c = 0; c < 2; c++)
        event_in[c] = (2 * int'(sig_code) - int'(sig_half)) > thr_h[c];
    end else begin
      lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
      event_in = lfsr[1:0];
    end
  end

  // ---- the checker: follows the DUT tick by tick ------------------------------
  logic       track = 1'b0;    // following a running sequence
  logic [1:0] cm;              // mode being checked
  int         t, row, strobes, masked_expected;
  int         gleft = 0;         // gap ticks still to see
  logic       fs_expect;         // the next tick 0 starts a frame or a ramp
  logic [1:0] ev_expect;
  logic       ev_pending = 1'b0;
  // test-mode bookkeeping
  int         ramp, slot_code, ramp_slots[2], last_code;
  int         seen_code[2][64];
  int         nseen[2];

  function automatic int prime_strobes(input logic [1:0] m);
    case (m)
      M_T: return 8;   // two frames of four rows
      M_C: return 2;   // one frame of two pairs
      M_I: return 4;   // one frame
      default: return 0;
    endcase
  endfunction

  task automatic check_tick();
    string s; byte ph; logic [3:0] rows; logic selon;
    s = seq_of(cm);
    ph = s[t];
    rows = (cm == M_C) ? (row[0] ? 4'b1100 : 4'b0011) : (4'b0001 << row);
    selon = (ph != "Q");
    if (cm == M_X) rows = 4'b0000;
    if (seln !== (selon ? rows : 4'b0)) fail($sformatf("seln %b, mode %0d tick %0d", seln, cm, t));
    if (selp !== (selon ? rows : 4'b0)) fail($sformatf("selp %b, mode %0d tick %0d", selp, cm, t));
    // line-pair enables: the pair of each selected row; the test row is on pair 0
    if (pe !== (!selon ? 2'b00 : (cm == M_X) ? 2'b01 : {rows[1] | rows[3], rows[0] | rows[2]}))
      fail($sformatf("pe %b, mode %0d tick %0d", pe, cm, t));
    if (rst !== ((ph == "R" || ph == "Q") ? rows : 4'b0)) fail($sformatf("rst %b mode %0d tick %0d", rst, cm, t));
    if (sp !== ((ph == "P") ? rows : 4'b0)) fail($sformatf("sp %b mode %0d tick %0d", sp, cm, t));
    if (phw !== (ph == "W" || ph == "w" || ph == "P")) fail($sformatf("phw mode %0d tick %0d", cm, t));
    if (phl !== (ph == "L" || ph == "l")) fail($sformatf("phl mode %0d tick %0d", cm, t));
    if (wr !== (ph == "P")) fail($sformatf("wr mode %0d tick %0d", cm, t));
    if (ca !== ((ph == "W" || ph == "w") && cm != M_I)) fail($sformatf("ca mode %0d tick %0d", cm, t));
    // cb opens one tick before az at the end of L_sig (the next tick is no longer "L")
    if (cb !== (ph == "l" || (ph == "L" && s[t + 1] == "L"))) fail($sformatf("cb mode %0d tick %0d", cm, t));
    if (cx !== (ph == "w" && cm == M_I)) fail($sformatf("cx mode %0d tick %0d", cm, t));
    if (az !== (ph == "W" || ph == "L")) fail($sformatf("az mode %0d tick %0d", cm, t));
    if (thp !== (ph == "w" || ph == "K")) fail($sformatf("thp mode %0d tick %0d", cm, t));
    if (clk_cmp !== (ph == "K")) fail($sformatf("clk_cmp mode %0d tick %0d", cm, t));
    if (mod !== (cm == M_C)) fail($sformatf("mod mode %0d tick %0d", cm, t));
    if (rst_ab !== (cm != M_I)) fail($sformatf("rst_ab mode %0d", cm));
    if (tsrc_en !== (cm == M_X)) fail($sformatf("tsrc_en mode %0d", cm));
    if ((tseln !== (cm == M_X)) || (tselp !== (cm == M_X))) fail($sformatf("tsel mode %0d tick %0d", cm, t));
    if (cm == M_X) begin
      if (ph == "S" || ph == "W" || ph == "L") begin
        if (ph == "S") slot_code = code;
        if (code !== slot_code[4:0]) fail("code changes inside the signal phases");
        if (half !== ramp[0]) fail($sformatf("half %b in signal phase of ramp %0d", half, ramp));
      end else begin
        // reference: both test-row inputs on the same tap (second-review case 2)
        if (code !== 5'd0 || half !== 1'b0) fail($sformatf("reference phase code %0d half %b", code, half));
      end
    end else begin
      if (code !== 5'd0 || half !== 1'b0) fail("code or half outside test mode");
    end
  endtask

  // Event outputs appear one tick after the strobe tick; what they must show
  // is fixed at the strobe (pend_*), since the slot may end in between.
  logic pend_masked, pend_test;
  int   pend_row;
  task automatic check_event_out();
    if (ev_pending) begin
      ev_pending = 1'b0;
      if (ev_valid !== 1'b1) fail("no ev_valid after the strobe");
      if (!pend_test) begin
        if (ev_masked !== pend_masked)
          fail($sformatf("ev_masked %b, expected %b (mode %0d)", ev_masked, pend_masked, cm));
        if (ev !== (pend_masked ? 2'b00 : ev_expect))
          fail($sformatf("ev %b expected %b", ev, ev_expect));
        if (ev_row !== pend_row[1:0]) fail($sformatf("ev_row %0d expected %0d", ev_row, pend_row));
      end
    end else if (ev_valid !== 1'b0) fail("ev_valid outside the strobe");
  endtask

  always @(negedge clk) begin
    if (track && rst_n && gleft > 0) begin
      // the gap after a frame: every control off but mod (C) and rst_ab
      check_event_out();
      if ({rst, sp, seln, selp, phw, phl, wr, tseln, tselp, ca, cb, cx, az, thp, clk_cmp, code, half, tsrc_en} !== '0)
        fail("controls active in the gap");
      if (mod !== (cm == M_C)) fail("mod in the gap");
      if (fstart !== 1'b0) fail("fstart in the gap");
      gleft--;
      if (gleft == 0) begin
        fs_expect = 1'b1;
        if (!run) track = 1'b0;
        else if (mode != cm) begin
          cm = mode; row = 0; strobes = 0; masked_expected = prime_strobes(mode); ramp = 0;
        end
      end
    end else if (track && rst_n) begin
      string s; s = seq_of(cm);
      check_event_out();
      if (t == 0 && (seln | tseln) == 0) fail("slot did not start");
      if (fstart !== (t == 0 && fs_expect)) fail($sformatf("fstart %b at tick %0d row %0d mode %0d", fstart, t, row, cm));
      if (t == 0) fs_expect = 1'b0;
      check_tick();
      if (s[t] == "K") begin
        ev_pending = 1'b1;
        pend_masked = (strobes < masked_expected);
        pend_test = (cm == M_X);
        pend_row = (cm == M_C) ? 2 * (row % 2) : row;
        strobes++;
        #50 ev_expect = event_in;  // the comparator answers 40 ns after clk_cmp
      end
      // a change of mode or a stop is taken at the end of the slot
      if (t == s.len() - 1) begin
        t = 0;
        if (!run) begin
          track = 1'b0;
        end else if (mode != cm) begin
          cm = mode; row = 0; strobes = 0; masked_expected = prime_strobes(mode); ramp = 0;
          fs_expect = 1'b1;
        end else if (cm == M_X) begin
          if (nseen[ramp] < 64) seen_code[ramp][nseen[ramp]] = slot_code;
          nseen[ramp]++;
          if (ramp_end(slot_code)) begin
            if (ramp == 1) track = 1'b0;
            ramp = ramp + 1;
            fs_expect = 1'b1;
          end
        end else begin
          row = (cm == M_C) ? (row + 1) % 2 : (row + 1) % 4;
          if (row == 0) begin
            if (gap != 0) gleft = gap;
            else fs_expect = 1'b1;
          end
        end
      end else t++;
    end
  end

  // The ramp ends after code k if both columns have tripped by k, or k = 31.
  function automatic logic ramp_end(input int kk);
    int h; h = ramp;
    return (kk == 31) || ((2 * kk - h > thr_h[0]) && (2 * kk - h > thr_h[1]));
  endfunction

  // ---- stimulus helpers --------------------------------------------------------
  task automatic start_mode(input logic [1:0] m_in);
    @(posedge clk); #10;
    mode = m_in; run = 1'b1;
    // the DUT starts at the next edge; its first tick is seen at the negedge after
    @(posedge clk); #10;
    cm = m_in; t = 0; row = 0; strobes = 0; masked_expected = prime_strobes(m_in);
    ramp = 0; ev_pending = 1'b0; gleft = 0; fs_expect = 1'b1; track = 1'b1;
  endtask

  task automatic change_mode(input logic [1:0] m_in);
    @(posedge clk); #10; mode = m_in;  // taken at the end of the slot in progress
  endtask

  task automatic idle_check(input string where);
    if ({rst, sp, seln, selp, mod, phw, phl, wr, tseln, tselp, ca, cb, cx, az, thp, clk_cmp, code, half, tsrc_en, pe} !== '0)
      fail($sformatf("controls not idle: %s", where));
  endtask

  int count_x;
  task automatic count_unknown();
    logic [99:0] all;
    all = {rst, rst_ab, sp, seln, selp, mod, phw, phl, wr, tseln, tselp, ca, cb, cx, az, thp,
           clk_cmp, code, half, tsrc_en, ev, ev_valid, ev_masked, ev_row, trip0, trip1, notrip,
           trip0h, trip1h, notriph, done};
    count_x = 0;
    all[67] = fstart;
    all[69:68] = pe;
    for (int i = 0; i < 70; i++) if (all[i] === 1'bx || all[i] === 1'bz) count_x++;
  endtask

  // Expected first trip of column c in ramp h from start code s0.
  function automatic int exp_trip(input int c, input int h, input int s0);
    for (int kk = s0; kk <= 31; kk++) if (2 * kk - h > thr_h[c]) return kk;
    return 31;
  endfunction
  function automatic logic exp_notrip(input int c, input int h, input int s0);
    for (int kk = s0; kk <= 31; kk++) if (2 * kk - h > thr_h[c]) return 1'b0;
    return 1'b1;
  endfunction

  task automatic run_test(input int th0, input int th1, input int s0);
    int e0, e1, n0, n1, len;
    thr_h[0] = th0; thr_h[1] = th1; start_code = s0[4:0];
    nseen[0] = 0; nseen[1] = 0;
    start_mode(M_X);
    wait (done === 1'b1);
    @(negedge clk); #1;
    if (track) fail("checker still expects test slots at done");
    // results
    if (trip0 !== exp_trip(0, 0, s0)) fail($sformatf("trip0 %0d expected %0d", trip0, exp_trip(0, 0, s0)));
    if (trip1 !== exp_trip(1, 0, s0)) fail($sformatf("trip1 %0d expected %0d", trip1, exp_trip(1, 0, s0)));
    if (trip0h !== exp_trip(0, 1, s0)) fail($sformatf("trip0h %0d expected %0d", trip0h, exp_trip(0, 1, s0)));
    if (trip1h !== exp_trip(1, 1, s0)) fail($sformatf("trip1h %0d expected %0d", trip1h, exp_trip(1, 1, s0)));
    if (notrip !== {exp_notrip(1, 0, s0), exp_notrip(0, 0, s0)}) fail("notrip");
    if (notriph !== {exp_notrip(1, 1, s0), exp_notrip(0, 1, s0)}) fail("notriph");
    // codes of each ramp: s0, s0+1, ... up to the later trip (or 31)
    for (int h = 0; h < 2; h++) begin
      e0 = exp_trip(0, h, s0); e1 = exp_trip(1, h, s0);
      len = ((e0 > e1) ? e0 : e1) - s0 + 1;
      if (nseen[h] != len)
        fail($sformatf("ramp %0d ran %0d slots, expected %0d", h, nseen[h], len));
      for (int i = 0; i < nseen[h] && i < 64; i++)
        if (seen_code[h][i] != s0 + i) fail($sformatf("ramp %0d slot %0d code %0d", h, i, seen_code[h][i]));
    end
    @(negedge clk); idle_check("after done");
    @(posedge clk); #10 run = 1'b0;
    repeat (3) @(posedge clk);
    #10 if (done !== 1'b1) fail("done dropped before the next start");
  endtask

  // ---- scenario ---------------------------------------------------------------
  initial begin
    // Reset test: every input unknown, reset asserted.
    rst_n = 1'b0; mode = 2'bxx; run = 1'bx; event_in = 2'bxx; start_code = 5'bx; gap = 8'bx;
    thr_h[0] = 0; thr_h[1] = 0;
    repeat (3) begin
      @(negedge clk); count_unknown(); unknown_after_reset += count_x;
    end
    mode = M_T; run = 1'b0; event_in = 2'b00; start_code = 5'd0; gap = 8'd0;
    @(posedge clk); #10 rst_n = 1'b1;
    repeat (4) begin
      @(negedge clk); count_unknown(); unknown_after_reset += count_x;
    end
    idle_check("after reset");

    // T from idle: two primed frames, then one valid frame; then C, I, T again.
    start_mode(M_T);
    repeat (3 * 4 * 38 + 5) @(posedge clk);
    if (strobes < 12) fail("T: too few strobes");
    change_mode(M_C);
    repeat (3 * 2 * 28 + 23) @(posedge clk);
    change_mode(M_I);
    repeat (3 * 4 * 26 + 3) @(posedge clk);
    change_mode(M_T);
    repeat (3 * 4 * 38 + 7) @(posedge clk);
    // stop: taken at the end of the slot
    #10 run = 1'b0;
    wait (track == 1'b0);
    repeat (2) @(negedge clk);
    idle_check("after stop");
    // C again from idle: primed again; with a gap of 7 ticks after each frame,
    // then T with a gap of 1 (a change of mode taken at a frame's end)
    gap = 8'd7;
    start_mode(M_C);
    repeat (3 * (2 * 28 + 7)) @(posedge clk);
    change_mode(M_T); gap = 8'd1;
    repeat (3 * (4 * 38 + 1) + 40) @(posedge clk);
    #10 run = 1'b0;
    wait (track == 1'b0);
    repeat (2) @(negedge clk);

    gap = 8'd0;
    // Test mode: column 1 never trips (31, no-trip); column 0 at 9 and 10.
    run_test(17, 100, 0);
    // Both trip: the ramps stop at the later trip; start code 3.
    run_test(10, 30, 3);
    // A column that trips at once reports the start code.
    run_test(3, 44, 3);
    // Column 1 first: its code must hold while column 0 ramps on.
    run_test(40, 5, 0);
    // Mode T straight after test mode: primed (second-review case 3).
    start_mode(M_T);
    repeat (3 * 4 * 38) @(posedge clk);
    // Reset in the middle of a frame: every output returns to 0.
    #10 rst_n = 1'b0; track = 1'b0;
    #20;
    idle_check("reset mid-frame");
    if ({ev, ev_valid, ev_masked, trip0, trip1, notrip, done} !== '0) fail("results not cleared by reset");
    count_unknown(); unknown_after_reset += count_x;

    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL: time-out");
    $display("failures = %0d", failures + 1);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    $finish;
  end

endmodule
