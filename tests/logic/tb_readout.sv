`timescale 1ns / 1ps
// Self-checking Icarus bench of the readout controller, tick by tick.
module tb_readout;

  // ---- DUT
  logic       clk = 1'b0, rst_n;
  logic [1:0] mode, event_in;
  logic       run;
  logic [4:0] start_code;
  logic [7:0] gap;
  logic [3:0] rst, sp, seln, selp;
  logic rst_ab, mod, phw, phl, wr, tseln, tselp, ca, cb, az, thp, clk_cmp;
  logic [4:0] code, trip0, trip1, trip0h, trip1h;
  logic half, tsrc_en, ev_valid, ev_masked, done, fstart;
  logic [1:0] ev, ev_row, notrip, notriph, pe;

  readout dut (.*);

  always #125 clk = ~clk;  // 4 MHz

  localparam logic [1:0] M_I = 2'b00, M_T = 2'b01, M_C = 2'b10, M_X = 2'b11;
  localparam realtime TICK = 250.0;

  int failures = 0;
  int unknown_after_reset = 0;
  int n_ticks = 0, n_strobes = 0, n_bursts = 0, n_cpairs = 0, n_refs = 0, n_ramps = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40) $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // ---- expected slots from the DUT's phase lengths
  //  S sel, W W_sig, L L_sig, P write, R reset, l L_ref, w W_ref, K strobe, Q reset PD
  function automatic string rep(input string c, input int n);
    string s = "";
    for (int i = 0; i < n; i++) s = {s, c};
    return s;
  endfunction
  string seq_t, seq_c, seq_i;
  initial begin
    seq_t = {rep("S", dut.N_SEL), rep("W", dut.N_W), rep("L", dut.N_L), rep("P", dut.N_WR),
             rep("l", dut.N_L), rep("w", dut.N_W), rep("K", dut.N_STB), rep("Q", dut.N_RPD)};
    seq_c = {rep("S", dut.N_SEL), rep("W", dut.N_W), rep("L", dut.N_L), rep("R", dut.N_RST),
             rep("l", dut.N_L), rep("w", dut.N_W), rep("K", dut.N_STB)};
    seq_i = {rep("S", dut.N_SEL), rep("L", dut.N_L_I), rep("R", dut.N_RST), rep("P", dut.N_WR),
             rep("l", dut.N_L), rep("K", dut.N_STB)};
  end
  function automatic string seq_of(input logic [1:0] mm);
    case (mm)
      M_T: return seq_t;
      M_I: return seq_i;
      default: return seq_c;
    endcase
  endfunction

  // ---- behavioural column
  // Test mode: the signal in half-LSB units is 2*code - half; a column trips above thr_h[c].
  // Pixel modes: a pseudo-random decision at each strobe.
  int         thr_h[2];
  logic [4:0] sig_code;
  logic       sig_half;
  logic [7:0] lfsr = 8'h5a;
  always @(posedge clk) begin
    if (tseln && az && ca) begin sig_code = code; sig_half = half; end
  end
  always @(posedge clk_cmp) begin
    #40;  // comparator and ls_dn
    if (tsrc_en) begin
      for (int c = 0; c < 2; c++)
        event_in[c] = (2 * int'(sig_code) - int'(sig_half)) > thr_h[c];
    end else begin
      lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
      event_in = lfsr[1:0];
    end
  end

  // ---- model of the sequence
  typedef enum {K_OFF, K_BURST, K_SLOT, K_GAP} kst_t;
  kst_t       ks = K_OFF;
  logic [1:0] cm;
  int         bt, t, row, gleft, frames, ramp, kexp;
  logic       pb;              // C pairing: 0 A, 1 B
  logic       fs_expect;
  realtime    t_entry;
  int         seen_code[2][64];
  int         nseen[2];

  function automatic int mask_frames(input logic [1:0] mm);
    case (mm)
      M_T: return 2;
      M_X: return 0;
      default: return 1;
    endcase
  endfunction

  function automatic logic [3:0] read_rows();
    if (cm == M_X) return 4'b0000;
    if (cm != M_C) return 4'b0001 << row;
    if (pb) return 4'b0110;
    return (row == 1) ? 4'b1100 : 4'b0011;
  endfunction

  function automatic int slots_in_frame();
    if (cm == M_C) return pb ? 1 : 2;
    return 4;
  endfunction

  // ---- priming: one-tick az pulses since the entry
  int         az_pulses;
  realtime    az_first_rise, az_tenth_fall, az_rise_t;
  logic       first_decision;

  task automatic enter(input logic [1:0] mm);
    ks = K_BURST; cm = mm; bt = 0; row = 0; pb = 1'b0; frames = 0; ramp = 0;
    kexp = start_code; t_entry = $realtime;
    az_pulses = 0; az_first_rise = -1.0; az_tenth_fall = -1.0; first_decision = 1'b1;
    nseen[0] = 0; nseen[1] = 0;
    n_bursts++;
  endtask

  // ---- reset tracking: last falling edge of each RST line, and whether MOD was on
  realtime    last_fall[4];
  logic       fall_mod[4];
  logic [3:0] rst_prev = 4'b0000;
  realtime    snap_fall[4];
  logic       snap_mod[4];
  int         max_rise = 0;

  // one-tick az pulses
  always @(posedge az) az_rise_t = $realtime;
  always @(negedge az) begin
    if (rst_n && ks != K_OFF && ($realtime - az_rise_t) < 1.5 * TICK) begin
      az_pulses++;
      if (az_pulses == 1) az_first_rise = az_rise_t;
      if (az_pulses == 10) az_tenth_fall = $realtime;
    end
  end

  // ---- checks of one tick
  task automatic expect_bits(input string what, input logic [31:0] got, input logic [31:0] want);
    if (got !== want) fail($sformatf("%s %b, expected %b (mode %0d, %s tick %0d)", what, got, want,
                                     cm, ks.name(), (ks == K_SLOT) ? t : bt));
  endtask

  task automatic check_quiet(input logic az_want);
    expect_bits("rst", rst, 0);
    expect_bits("sp", sp, 0);
    expect_bits("seln", seln, 0);
    expect_bits("selp", selp, 0);
    expect_bits("phw/phl/wr", {phw, phl, wr}, 0);
    expect_bits("tseln/tselp", {tseln, tselp}, 0);
    expect_bits("ca/cb", {ca, cb}, 0);
    expect_bits("az", az, az_want);
    expect_bits("thp/clk_cmp", {thp, clk_cmp}, 0);
    expect_bits("code/half", {code, half}, 0);
    expect_bits("pe", pe, 0);
    expect_bits("fstart", fstart, 0);
  endtask

  task automatic check_slot();
    string s; byte ph, pv, nx; logic [3:0] rows, rset; logic pix, tail, sig;
    s = seq_of(cm);
    ph = s[t];
    pv = (t > 0) ? s[t - 1] : "-";
    nx = (t < s.len() - 1) ? s[t + 1] : "-";
    rows = read_rows();
    pix = (cm != M_X);
    tail = (pv == "L") && (ph != "L");
    sig = (ph == "S") || (ph == "W") || (ph == "L");
    rset = 4'b0000;
    if (ph == "Q") rset = rows;
    if (ph == "R" && cm == M_I) rset = (nx == "R") ? rows : 4'b0000;
    if (ph == "R" && cm == M_C) begin
      // own pair for the reference read; each next-frame pair falls together, in the slot
      // where its later row was read; the first group falls after the first tick
      logic [3:0] first, second;
      if (pb) begin first = 4'b0011; second = 4'b1100; end
      else if (row == 0) begin first = 4'b0011; second = 4'b0000; end
      else begin first = 4'b0110; second = 4'b1000; end
      rset = (nx == "R") ? (first | second) : second;
    end
    expect_bits("rst", rst, rset);
    expect_bits("seln", seln, (pix && (ph == "W" || ph == "w" || ph == "P")) ? rows : 4'b0);
    expect_bits("selp", selp, (pix && (ph == "L" || ph == "l")) ? rows : 4'b0);
    expect_bits("sp", sp, (ph == "P" && nx == "P") ? rows : 4'b0);
    expect_bits("phw", phw, ph == "W" || ph == "w" || ph == "P");
    expect_bits("phl", phl, ph == "L" || ph == "l");
    expect_bits("wr", wr, ph == "P");
    // ca, cb and thp close at the falling edge of their phase's first tick, where this check
    // still sees them open (their edges are checked below)
    expect_bits("ca", ca, (ph == "W" || ph == "w") && cm != M_I && pv == ph);
    expect_bits("cb", cb, (ph == "L" || ph == "l") && pv == ph);
    expect_bits("az", az, ph == "W" || ph == "L" || tail);
    expect_bits("thp", thp, (ph == "w" && pv == "w") || ph == "K" ||
                            (ph == "l" && cm == M_I && pv == "l"));
    // clk_cmp rises in the middle of the strobe tick and falls at its end (checked below)
    expect_bits("clk_cmp", clk_cmp, 0);
    expect_bits("pe", pe, (ph == "Q") ? 2'b00 : !pix ? 2'b01 : {rows[1] | rows[3], rows[0] | rows[2]});
    expect_bits("tseln", tseln, !pix && (ph == "W" || ph == "w"));
    expect_bits("tselp", tselp, !pix && (ph == "L" || ph == "l"));
    expect_bits("code", code, (!pix && sig) ? kexp[4:0] : 5'd0);
    expect_bits("half", half, !pix && sig && (ramp == 1));
    expect_bits("fstart", fstart, (t == 0) && fs_expect);
    // exposure of a C pair: the reset state of both rows as the signal read starts
    if (cm == M_C && t == dut.N_SEL)
      for (int r = 0; r < 4; r++) begin snap_fall[r] = last_fall[r]; snap_mod[r] = fall_mod[r]; end
    // the reference read of C and I reads reset levels: every read row was reset in this slot
    if ((cm == M_C || cm == M_I) && (ph == "l" || ph == "w") && (pv != ph)) begin
      n_refs++;
      for (int r = 0; r < 4; r++)
        if (rows[r] && !(last_fall[r] > $realtime - s.len() * TICK))
          fail($sformatf("row %0d not reset before the reference read (mode %0d)", r, cm));
    end
  endtask

  task automatic check_common();
    expect_bits("mod", mod, (cm == M_C) && ks != K_OFF);
    expect_bits("rst_ab", rst_ab, cm != M_I);
    expect_bits("tsrc_en", tsrc_en, (cm == M_X) && (ks == K_BURST || ks == K_SLOT));
  endtask

  // ---- invariants, every tick
  task automatic check_invariants();
    logic [3:0] fell, rose; int nf, nr;
    if ((seln & selp) !== 4'b0) fail("seln and selp on together");
    if (seln !== 4'b0 && !phw) fail("seln outside a W phase or the write");
    if (selp !== 4'b0 && !phl) fail("selp outside an L phase");
    if (tseln && !phw) fail("tseln outside a W phase");
    if (tselp && !phl) fail("tselp outside an L phase");
    if (phw && phl) fail("phw and phl together");
    fell = rst_prev & ~rst;
    rose = ~rst_prev & rst;
    nf = 0; nr = 0;
    for (int r = 0; r < 4; r++) begin
      if (fell[r]) begin nf++; last_fall[r] = $realtime; fall_mod[r] = mod && (cm == M_C) && ($realtime > t_entry); end
      if (rose[r]) nr++;
    end
    if (nf > 2) fail($sformatf("%0d RST lines fall on one edge", nf));
    if (nr > max_rise) max_rise = nr;
    rst_prev = rst;
  endtask

  // ---- comparator clock: the second half of the strobe tick, with ca and cb already open
  realtime t_clk_rise = 0.0;
  int      n_clk_cmp = 0;
  always @(posedge clk) t_clk_rise = $realtime;
  always @(posedge clk_cmp) begin
    string s;
    s = seq_of(cm);
    n_clk_cmp++;
    if (!(ks == K_SLOT && s[t] == "K")) fail("clk_cmp rises outside a strobe tick");
    if ($realtime - t_clk_rise != TICK / 2)
      fail($sformatf("clk_cmp rises %0.0f ns into its tick", $realtime - t_clk_rise));
    if (ca || cb) fail("clk_cmp rises with a sampling switch closed");
  end
  always @(negedge clk_cmp)
    if ($realtime != t_clk_rise) fail("clk_cmp falls off the tick's rising edge");

  // ---- sampling and threshold switches: closed half a tick into a phase, opened on a tick's
  // rising edge, so that a bank that opens is off before the next one closes
  int n_late_close = 0;
  always @(posedge ca or posedge cb or posedge thp)
    if (rst_n) begin
      n_late_close++;
      if ($realtime - t_clk_rise != TICK / 2)
        fail($sformatf("ca, cb or thp closes %0.0f ns into its tick", $realtime - t_clk_rise));
    end
  always @(negedge ca or negedge cb or negedge thp)
    if (rst_n && $realtime != t_clk_rise) fail("ca, cb or thp opens off the tick's rising edge");

  // ---- event outputs, one tick after the strobe
  logic       ev_pending = 1'b0, pend_masked;
  logic [1:0] pend_ev;
  int         pend_row;
  task automatic check_event_out();
    if (ev_pending) begin
      ev_pending = 1'b0;
      if (ev_valid !== 1'b1) fail("no ev_valid after the strobe");
      if (ev_masked !== pend_masked)
        fail($sformatf("ev_masked %b, expected %b (mode %0d)", ev_masked, pend_masked, cm));
      if (ev !== (pend_masked ? 2'b00 : pend_ev)) fail($sformatf("ev %b expected %b", ev, pend_ev));
      if (cm != M_X && ev_row !== pend_row[1:0])
        fail($sformatf("ev_row %0d expected %0d", ev_row, pend_row));
    end else if (ev_valid !== 1'b0) fail("ev_valid outside the strobe");
  endtask

  task automatic on_strobe();
    logic [3:0] rows; int r0, r1; logic ready;
    rows = read_rows();
    pend_masked = (cm != M_X) && (frames < mask_frames(cm));
    pend_row = (cm == M_C) ? (pb ? 1 : 2 * row) : row;
    ev_pending = 1'b1;
    n_strobes++;
    // C: a pair is masked exactly until both rows were reset together with MOD on since the entry
    if (cm == M_C) begin
      r0 = pend_row; r1 = pend_row + 1;
      ready = snap_mod[r0] && snap_mod[r1] && (snap_fall[r0] == snap_fall[r1]) && (snap_fall[r0] > t_entry);
      n_cpairs++;
      if (ready == pend_masked)
        fail($sformatf("C pair (%0d,%0d) masked %b with its rows' reset %s", r0, r1, pend_masked,
                       ready ? "together since the entry" : "not together since the entry"));
    end
    // priming: ten one-tick az pulses within 5 us before the first unmasked decision
    if (!pend_masked && first_decision) begin
      first_decision = 1'b0;
      if (az_pulses < 10) fail($sformatf("%0d auto-zero pulses before the first decision", az_pulses));
      else if (az_tenth_fall - az_first_rise > 5000.0)
        fail($sformatf("ten auto-zero pulses took %0.0f ns", az_tenth_fall - az_first_rise));
    end
  endtask

  // ---- the checker, at every falling clock edge
  always @(negedge clk) begin
    if (rst_n) check_invariants();
    if (ks != K_OFF && rst_n) begin
      n_ticks++;
      check_event_out();
      check_common();
      case (ks)
        K_BURST: begin
          check_quiet(!bt[0]);
          bt++;
          if (bt == 2 * dut.N_AZ_PRIME) begin
            if (!run) ks = K_OFF;
            else if (mode != cm) enter(mode);
            else begin ks = K_SLOT; t = 0; fs_expect = 1'b1; end
          end
        end
        K_GAP: begin
          check_quiet(1'b0);
          gleft--;
          if (gleft == 0) begin
            if (!run) ks = K_OFF;
            else if (mode != cm) enter(mode);
            else begin ks = K_SLOT; t = 0; fs_expect = 1'b1; end
          end
        end
        K_SLOT: begin
          string s; s = seq_of(cm);
          if (t == 0 && cm == M_X) slot_code();
          check_slot();
          if (t == 0) fs_expect = 1'b0;
          if (s[t] == "K") begin
            #50 pend_ev = event_in;  // the comparator answers 40 ns after clk_cmp
            on_strobe();
          end
          if (t == s.len() - 1) begin
            t = 0;
            if (!run) ks = K_OFF;
            else if (mode != cm) enter(mode);
            else if (cm == M_X) begin
              if (ramp_end(kexp)) begin
                n_ramps++;
                if (ramp == 1) ks = K_OFF;
                ramp++; kexp = start_code; fs_expect = 1'b1;
              end else kexp++;
            end else begin
              row++;
              if (row == slots_in_frame()) begin
                row = 0; frames++;
                if (cm == M_C) pb = !pb;
                if (gap != 0) begin ks = K_GAP; gleft = gap; end
                else fs_expect = 1'b1;
              end
            end
          end else t++;
        end
        default: ;
      endcase
    end
  end

  task automatic slot_code();
    if (nseen[ramp] < 64) seen_code[ramp][nseen[ramp]] = kexp;
    nseen[ramp]++;
  endtask

  // The ramp ends after code k if both columns have tripped by k, or at 31.
  function automatic logic ramp_end(input int kk);
    return (kk == 31) || ((2 * kk - ramp > thr_h[0]) && (2 * kk - ramp > thr_h[1]));
  endfunction

  // ---- stimulus
  task automatic start_mode(input logic [1:0] m_in);
    @(posedge clk); #10;
    mode = m_in; run = 1'b1;
    @(posedge clk); #10;   // the DUT enters at this edge; its first tick is seen at the negedge
    ev_pending = 1'b0;
    enter(m_in);
  endtask

  task automatic change_mode(input logic [1:0] m_in);
    @(posedge clk); #10; mode = m_in;
  endtask

  task automatic stop_and_wait();
    @(posedge clk); #10 run = 1'b0;
    wait (ks == K_OFF);
    repeat (2) @(negedge clk);
    idle_check("after stop");
  endtask

  task automatic idle_check(input string where);
    if ({rst, sp, seln, selp, mod, phw, phl, wr, tseln, tselp, ca, cb, az, thp, clk_cmp, code, half, tsrc_en, pe} !== '0)
      fail($sformatf("controls not idle: %s", where));
  endtask

  int count_x;
  task automatic count_unknown();
    logic [68:0] all;
    all = {rst, rst_ab, sp, seln, selp, mod, phw, phl, wr, tseln, tselp, ca, cb, az, thp,
           clk_cmp, code, half, tsrc_en, ev, ev_valid, ev_masked, ev_row, trip0, trip1, notrip,
           trip0h, trip1h, notriph, done, fstart, pe};
    count_x = 0;
    for (int i = 0; i < 69; i++) if (all[i] === 1'bx || all[i] === 1'bz) count_x++;
  endtask

  function automatic int exp_trip(input int c, input int h, input int s0);
    for (int kk = s0; kk <= 31; kk++) if (2 * kk - h > thr_h[c]) return kk;
    return 31;
  endfunction
  function automatic logic exp_notrip(input int c, input int h, input int s0);
    for (int kk = s0; kk <= 31; kk++) if (2 * kk - h > thr_h[c]) return 1'b0;
    return 1'b1;
  endfunction

  task automatic run_test(input int th0, input int th1, input int s0);
    int e0, e1, len;
    thr_h[0] = th0; thr_h[1] = th1; start_code = s0[4:0];
    start_mode(M_X);
    wait (done === 1'b1);
    @(negedge clk); #1;
    if (ks != K_OFF) fail("checker still expects test slots at done");
    if (trip0 !== exp_trip(0, 0, s0)) fail($sformatf("trip0 %0d expected %0d", trip0, exp_trip(0, 0, s0)));
    if (trip1 !== exp_trip(1, 0, s0)) fail($sformatf("trip1 %0d expected %0d", trip1, exp_trip(1, 0, s0)));
    if (trip0h !== exp_trip(0, 1, s0)) fail($sformatf("trip0h %0d expected %0d", trip0h, exp_trip(0, 1, s0)));
    if (trip1h !== exp_trip(1, 1, s0)) fail($sformatf("trip1h %0d expected %0d", trip1h, exp_trip(1, 1, s0)));
    if (notrip !== {exp_notrip(1, 0, s0), exp_notrip(0, 0, s0)}) fail("notrip");
    if (notriph !== {exp_notrip(1, 1, s0), exp_notrip(0, 1, s0)}) fail("notriph");
    for (int h = 0; h < 2; h++) begin
      e0 = exp_trip(0, h, s0); e1 = exp_trip(1, h, s0);
      len = ((e0 > e1) ? e0 : e1) - s0 + 1;
      if (nseen[h] != len) fail($sformatf("ramp %0d ran %0d slots, expected %0d", h, nseen[h], len));
      for (int i = 0; i < nseen[h] && i < 64; i++)
        if (seen_code[h][i] != s0 + i) fail($sformatf("ramp %0d slot %0d code %0d", h, i, seen_code[h][i]));
    end
    @(negedge clk); idle_check("after done");
    @(posedge clk); #10 run = 1'b0;
    repeat (3) @(posedge clk);
    #10 if (done !== 1'b1) fail("done dropped before the next start");
  endtask

  // ---- scenario
  int slot_t, slot_c, slot_i;
  initial begin
    slot_t = seq_t.len(); slot_c = seq_c.len(); slot_i = seq_i.len();
    $display("# slots: T %0d, C %0d, I %0d ticks; priming %0d az pulses", slot_t, slot_c, slot_i,
             dut.N_AZ_PRIME);
    // listed miss (signoff/pending): the plan's 18-tick C slot needs 3-tick extractor phases;
    // the extractor settles in 4 (W) and 5 (L) ticks at ss
    if (slot_c > 18) $display("# listed miss: C slot of %0d ticks, over the plan's 18", slot_c);
    if (dut.N_RST < 2) fail("reset phase shorter than two ticks: the RST falls cannot be split");
    if (dut.N_AZ_PRIME < 10 || 2 * dut.N_AZ_PRIME > 20) fail("priming not 10 pulses in 5 us");

    // reset test: every input unknown, reset asserted
    rst_n = 1'b0; mode = 2'bxx; run = 1'bx; event_in = 2'bxx; start_code = 5'bx; gap = 8'bx;
    thr_h[0] = 0; thr_h[1] = 0;
    for (int r = 0; r < 4; r++) begin last_fall[r] = -1.0; fall_mod[r] = 1'b0; end
    repeat (3) begin
      @(negedge clk); count_unknown(); unknown_after_reset += count_x;
    end
    mode = M_T; run = 1'b0; event_in = 2'b00; start_code = 5'd0; gap = 8'd0;
    @(posedge clk); #10 rst_n = 1'b1;
    repeat (4) begin
      @(negedge clk); count_unknown(); unknown_after_reset += count_x;
    end
    idle_check("after reset");

    // T from idle: two masked frames, then valid ones; then C, I, T again (changes at slot ends)
    start_mode(M_T);
    repeat (20 + 3 * 4 * slot_t + 5) @(posedge clk);
    change_mode(M_C);
    repeat (20 + 5 * 3 * slot_c + 3) @(posedge clk);
    change_mode(M_I);
    repeat (20 + 3 * 4 * slot_i + 3) @(posedge clk);
    change_mode(M_T);
    repeat (20 + 3 * 4 * slot_t + 7) @(posedge clk);
    stop_and_wait();

    // C from idle with a gap of 7 ticks: pairings A, B, A, B, A; then T with a gap of 1
    gap = 8'd7;
    start_mode(M_C);
    repeat (20 + 5 * (3 * slot_c + 7) / 2 + 2 * slot_c) @(posedge clk);
    change_mode(M_T); gap = 8'd1;
    repeat (20 + 3 * (4 * slot_t + 1) + 40) @(posedge clk);
    stop_and_wait();

    // a mode change in the middle of a C frame (after pairing B's slot, inside A), then I
    gap = 8'd0;
    start_mode(M_C);
    repeat (20 + 3 * slot_c + slot_c / 2) @(posedge clk);
    change_mode(M_I);
    repeat (20 + 2 * 4 * slot_i) @(posedge clk);
    stop_and_wait();

    // run dropped during the priming burst: back to idle at its end
    start_mode(M_C);
    repeat (5) @(posedge clk);
    stop_and_wait();

    // test mode: column 1 never trips (31, no-trip); column 0 at 9 and 10
    run_test(17, 100, 0);
    // both trip: the ramps stop at the later trip; start code 3
    run_test(10, 30, 3);
    // a column that trips at once reports the start code
    run_test(3, 44, 3);
    // column 1 first: its code holds while column 0 ramps on
    run_test(40, 5, 0);
    // T straight after test mode: primed again
    start_mode(M_T);
    repeat (20 + 3 * 4 * slot_t) @(posedge clk);
    // reset in the middle of a frame: every output returns to 0
    #10 rst_n = 1'b0; ks = K_OFF;
    #20;
    idle_check("reset mid-frame");
    if ({ev, ev_valid, ev_masked, trip0, trip1, notrip, done} !== '0) fail("results not cleared by reset");
    count_unknown(); unknown_after_reset += count_x;

    $display("# checked: %0d ticks, %0d strobes, %0d entries with priming, %0d C pair reads, %0d reference reads, %0d ramps",
             n_ticks, n_strobes, n_bursts, n_cpairs, n_refs, n_ramps);
    if (n_clk_cmp != n_strobes)
      fail($sformatf("%0d comparator clocks for %0d strobes", n_clk_cmp, n_strobes));
    if (n_late_close < n_strobes) fail($sformatf("%0d switch closings for %0d strobes", n_late_close, n_strobes));
    $display("# RST lines rising on one edge: at most %0d", max_rise);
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
