`timescale 1ns / 1ps
// Bectra readout controller: row and column phases for modes I, T, C and the
// electrical test mode (the test sequencer), from one 4 MHz clock (tick 250 ns).
//
// Lineage: "Tri-Mode Smart Vision Sensor With 11-Transistors/Pixel for Wireless
// Sensor Networks", section III (Fig. 5 operation phases); phase order and
// slot lengths as in doc/interfaces.md, "Readout phases".
//
// Every output is a flip-flop (decoded from the next state and registered), so
// the level shifters see one clean edge per tick.
//
// Modes (input mode[1:0]): 00 I (intensity), 01 T (motion), 10 C (contrast),
// 11 test.  run: high starts the readout from idle (and keeps I, T, C running
// frame after frame); low stops it at the end of the current slot.  In test
// mode a high run starts both ramps once; done stays high until run falls.
// A change of mode is taken at the end of a slot and counts as an entry
// (priming restarts).  Any start from idle counts as an entry too.
//
// Slots (ticks): T 20, C 16, I 14, test 16.
//   T   : sel W_sig(3) L_sig(3) write(4) L_ref(3) W_ref(3) strobe reset_PD(2)
//   C   : sel W_sig(3) L_sig(3) reset(2) L_ref(3) W_ref(3) strobe
//   I   : sel L_sig(3) reset(2) write(4) W_ref(3) strobe
//   test: as C, with code k in sel, W_sig, L_sig and code 0, half 0 after.
// Frames: T and I, rows 0..3 (one slot each); C, row pairs (0,1) then (2,3),
// both rows of a pair selected and reset together, MOD on for the frame.  After
// the last slot of an I, T or C frame the readout idles for gap ticks (input
// gap, 0..255; every control off but mod in C and rst_ab); the benches light
// the pixels only then (doc/interfaces.md, "Frame timing").  A stop or a change
// of mode at the frame's end skips the gap.  fstart is high for one tick with
// the sel tick of the first slot of every frame (in test mode: of each ramp).
//
// C-mode row-pair scheme (4 rows): every C frame reads the two fixed pairs
// (0,1) and (2,3).  The seed paper shifts the skipped pair frame by frame; in
// a 4-row column the shifted frame could only read (1,2), whose rows were last
// reset one slot apart (pairs (0,1) and (2,3) reset in different slots), so its
// two rows would carry unequal exposures and a false contrast of about
// slot/frame x PD swing (~1 mV at 800 fps).  Fixed pairs keep both rows of
// every read pair on exactly one frame of exposure.  The (1,2) neighbourhood
// is therefore not read in this IP; a taller array would add the shifted
// frame with its own reset schedule.
//
// Priming (events of a masked frame are forced to 0 and flagged ev_masked):
//   T: two frames (the first resets PD, the second stores a full T exposure
//      in S), events valid from the third frame on;
//   C: until every row pair has been reset once with MOD on = the first frame;
//   I: one frame (S takes its first reset level).
//
// Events: event_in[1:0] (comparators through ls_dn) are sampled at the clock
// edge that ends the strobe tick; ev, ev_valid (one tick), ev_masked and
// ev_row (row, or first row of the pair in C) follow on that edge.
//
// Test mode: ramp 1 from the base tap (half = 0), ramp 2 from the half-LSB base
// (half = 1 in the signal phases only).  One comparison slot per code, codes
// start_code..31.  A column's first trip code is kept; a ramp stops when both
// columns tripped, or after code 31, where an untripped column reports 31 and
// its notrip bit.  Results of ramp 1: trip0, trip1, notrip; of ramp 2: trip0h,
// trip1h, notriph; done after both.  start_code is for benches (start a ramp
// near the expected trip to save simulation time); tie it to 0 on the chip.
// With start_code > 0 a column that trips at once reports start_code, which
// then means "at or below start_code".
module readout (
    input  logic       clk,
    input  logic       rst_n,        // asynchronous, active low
    input  logic [1:0] mode,         // 00 I, 01 T, 10 C, 11 test
    input  logic       run,
    input  logic [1:0] event_in,     // comparator decisions, column 1..0
    input  logic [4:0] start_code,   // first code of each ramp (benches)
    input  logic [7:0] gap,          // idle ticks after each I, T or C frame
    output logic [3:0] rst,          // row reset (ls_rst a)
    output logic       rst_ab,       // ls_rst ab_sel: RST low level vab (T, C, test)
    output logic [3:0] sp,           // row S write switch
    output logic [3:0] seln,         // row NMOS selects
    output logic [3:0] selp,         // row PMOS selects (active high here)
    output logic       mod,
    output logic       phw,
    output logic       phl,
    output logic       wr,
    output logic       tseln,
    output logic       tselp,
    output logic       ca,
    output logic       cb,
    output logic       cx,
    output logic       az,
    output logic       thp,
    output logic       clk_cmp,
    output logic [4:0] code,         // tsrc step code
    output logic       half,         // tsrc half-LSB base
    output logic       tsrc_en,
    output logic [1:0] ev,
    output logic       ev_valid,
    output logic       ev_masked,
    output logic [1:0] ev_row,
    output logic [4:0] trip0,
    output logic [4:0] trip1,
    output logic [1:0] notrip,
    output logic [4:0] trip0h,
    output logic [4:0] trip1h,
    output logic [1:0] notriph,
    output logic       done,
    output logic       fstart,       // one tick at the first slot of a frame (or ramp)
    output logic [1:0] pe            // ext line-pair enables: pe[0] b0/bb0, pe[1] b1/bb1
);

  localparam logic [1:0] M_I = 2'b00, M_T = 2'b01, M_C = 2'b10, M_X = 2'b11;

  typedef enum logic [1:0] {S_IDLE, S_RUN, S_DONE, S_GAP} st_t;
  typedef enum logic [3:0] {
    P_NONE, P_SEL, P_WSIG, P_LSIG, P_WRITE, P_RESET, P_LREF, P_WREF, P_STROBE, P_RSTPD
  } ph_t;

  // Phase lengths in ticks.  The W and L phases and the write are set by the
  // extractor's settling with the line, vn and vp swings (ext bench tie:
  // 1.2-1.4 us a phase, about 2 us for the write at every corner).
  localparam int NSEL = 1, NW = 6, NL = 6, NWR = 10, NRS = 2, NSTB = 1, NQ = 2;
  localparam logic [5:0] T_LAST = NSEL + 2 * NW + 2 * NL + NWR + NSTB + NQ - 1;  // 37
  localparam logic [5:0] I_LAST = NSEL + NL + NRS + NWR + NW + NSTB - 1;          // 25
  localparam logic [5:0] C_LAST = NSEL + 2 * NW + 2 * NL + NRS + NSTB - 1;        // 27

  // Last tick of a slot.
  function automatic logic [5:0] slot_last(input logic [1:0] m);
    case (m)
      M_T:     slot_last = T_LAST;
      M_I:     slot_last = I_LAST;
      default: slot_last = C_LAST;  // C and test
    endcase
  endfunction

  // Phase of tick t in a slot of mode m (doc/interfaces.md, readout phases).
  //   T   : sel W_sig L_sig write L_ref W_ref strobe reset_PD
  //   I   : sel L_sig reset write W_ref strobe (side B: cb in L_sig, cx in W_ref)
  //   C, test: sel W_sig L_sig reset L_ref W_ref strobe
  // phase ends (exclusive), tick counted from the sel tick
  localparam int TW1 = NSEL + NW, TL1 = TW1 + NL, TWR = TL1 + NWR, TL2 = TWR + NL,  // T
                 TW2 = TL2 + NW, TK = TW2 + NSTB;
  localparam int IL1 = NSEL + NL, IRS = IL1 + NRS, IWR = IRS + NWR, IW2 = IWR + NW;  // I
  localparam int CW1 = NSEL + NW, CL1 = CW1 + NL, CRS = CL1 + NRS, CL2 = CRS + NL,   // C, test
                 CW2 = CL2 + NW;
  function automatic ph_t phase_of(input logic [1:0] m, input logic [5:0] t);
    phase_of = P_NONE;
    case (m)
      M_T: begin
        if (t < NSEL) phase_of = P_SEL;
        else if (t < TW1) phase_of = P_WSIG;
        else if (t < TL1) phase_of = P_LSIG;
        else if (t < TWR) phase_of = P_WRITE;
        else if (t < TL2) phase_of = P_LREF;
        else if (t < TW2) phase_of = P_WREF;
        else if (t < TK) phase_of = P_STROBE;
        else phase_of = P_RSTPD;
      end
      M_I: begin
        if (t < NSEL) phase_of = P_SEL;
        else if (t < IL1) phase_of = P_LSIG;
        else if (t < IRS) phase_of = P_RESET;
        else if (t < IWR) phase_of = P_WRITE;
        else if (t < IW2) phase_of = P_WREF;
        else phase_of = P_STROBE;
      end
      default: begin
        if (t < NSEL) phase_of = P_SEL;
        else if (t < CW1) phase_of = P_WSIG;
        else if (t < CL1) phase_of = P_LSIG;
        else if (t < CRS) phase_of = P_RESET;
        else if (t < CL2) phase_of = P_LREF;
        else if (t < CW2) phase_of = P_WREF;
        else phase_of = P_STROBE;
      end
    endcase
  endfunction

  // Last tick of the L_sig phase: side B's sampling switch (cb) opens one tick before the
  // auto-zero (az) ends, so that its switch charge is taken while the summing nodes are
  // still held and cancels between the signal and reference reads (vga bench).
  function automatic logic lsig_last(input logic [1:0] m, input logic [5:0] t);
    case (m)
      M_T:     lsig_last = (t == TL1 - 1);
      M_I:     lsig_last = (t == IL1 - 1);
      default: lsig_last = (t == CL1 - 1);
    endcase
  endfunction

  // ---- state ---------------------------------------------------------------
  st_t        st, n_st;
  logic [1:0] m, n_m;          // latched mode
  logic [5:0] tick, n_tick;
  logic [1:0] row, n_row;      // row (T, I) or pair index (C, bit 0)
  logic [1:0] prime, n_prime;  // frames still masked
  logic       ramp, n_ramp;    // 0: base ramp, 1: half-LSB ramp
  logic [4:0] k, n_k;          // test code
  logic [1:0] tripped, n_tripped;
  logic [4:0] n_trip0, n_trip1, n_trip0h, n_trip1h;
  logic [1:0] n_notrip, n_notriph;
  logic       n_done;
  logic [7:0] gcnt, n_gcnt;    // gap ticks left
  logic       n_fstart;
  logic [1:0] n_ev, n_ev_row;
  logic       n_ev_valid, n_ev_masked;

  ph_t        ph;
  logic       last;
  logic [1:0] hit, t_after;

  always_comb begin
    n_st = st; n_m = m; n_tick = tick; n_row = row; n_prime = prime;
    n_ramp = ramp; n_k = k; n_tripped = tripped;
    n_trip0 = trip0; n_trip1 = trip1; n_trip0h = trip0h; n_trip1h = trip1h;
    n_notrip = notrip; n_notriph = notriph; n_done = done;
    n_gcnt = gcnt; n_fstart = 1'b0;
    n_ev = 2'b00; n_ev_valid = 1'b0; n_ev_masked = 1'b0; n_ev_row = ev_row;
    ph = phase_of(m, tick);
    last = (tick == slot_last(m));
    hit = event_in & ~tripped;
    t_after = tripped | event_in;

    case (st)
      S_RUN: begin
        // ---- events and trips, at the edge that ends the strobe tick ----
        if (ph == P_STROBE) begin
          n_ev_valid = 1'b1;
          n_ev_masked = (prime != 2'd0);
          n_ev = event_in & {2{prime == 2'd0}};
          n_ev_row = (m == M_C) ? {row[0], 1'b0} : row;
          if (m == M_X) begin
            if (!ramp) begin
              if (hit[0]) n_trip0 = k;
              if (hit[1]) n_trip1 = k;
            end else begin
              if (hit[0]) n_trip0h = k;
              if (hit[1]) n_trip1h = k;
            end
            n_tripped = t_after;
          end
        end
        // ---- end of slot ----
        if (!last) begin
          n_tick = tick + 6'd1;
        end else begin
          n_tick = 6'd0;
          if (!run) begin
            n_st = S_IDLE;
          end else if (mode != m) begin
            n_st = S_RUN; n_m = mode; n_row = 2'd0; n_fstart = 1'b1;
            n_prime = (mode == M_T) ? 2'd2 : (mode == M_X) ? 2'd0 : 2'd1;
            n_ramp = 1'b0; n_k = start_code; n_tripped = 2'b00;
            if (mode == M_X) begin
              n_trip0 = 5'd0; n_trip1 = 5'd0; n_trip0h = 5'd0; n_trip1h = 5'd0;
              n_notrip = 2'b00; n_notriph = 2'b00; n_done = 1'b0;
            end
          end else if (m == M_X) begin
            if ((t_after == 2'b11) || (k == 5'd31)) begin
              // end of a ramp: untripped columns report 31 and no-trip
              if (!ramp) begin
                if (!t_after[0]) begin n_trip0 = 5'd31; n_notrip[0] = 1'b1; end
                if (!t_after[1]) begin n_trip1 = 5'd31; n_notrip[1] = 1'b1; end
                n_ramp = 1'b1; n_k = start_code; n_tripped = 2'b00; n_fstart = 1'b1;
              end else begin
                if (!t_after[0]) begin n_trip0h = 5'd31; n_notriph[0] = 1'b1; end
                if (!t_after[1]) begin n_trip1h = 5'd31; n_notriph[1] = 1'b1; end
                n_st = S_DONE; n_done = 1'b1;
              end
            end else begin
              n_k = k + 5'd1;
            end
          end else begin
            // next row (T, I) or pair (C); a frame ends after the last one
            if ((m == M_C) ? row[0] : (row == 2'd3)) begin
              n_row = 2'd0;
              if (prime != 2'd0) n_prime = prime - 2'd1;
              if (gap != 8'd0) begin
                n_st = S_GAP; n_gcnt = gap - 8'd1;
              end else begin
                n_fstart = 1'b1;
              end
            end else begin
              n_row = row + 2'd1;
            end
          end
        end
      end
      S_GAP: begin
        // idle ticks after a frame (the bench lights the pixels here)
        if (gcnt != 8'd0) begin
          n_gcnt = gcnt - 8'd1;
        end else if (!run) begin
          n_st = S_IDLE;
        end else begin
          n_st = S_RUN; n_tick = 6'd0; n_row = 2'd0; n_fstart = 1'b1;
          if (mode != m) begin
            n_m = mode;
            n_prime = (mode == M_T) ? 2'd2 : (mode == M_X) ? 2'd0 : 2'd1;
            n_ramp = 1'b0; n_k = start_code; n_tripped = 2'b00;
            if (mode == M_X) begin
              n_trip0 = 5'd0; n_trip1 = 5'd0; n_trip0h = 5'd0; n_trip1h = 5'd0;
              n_notrip = 2'b00; n_notriph = 2'b00; n_done = 1'b0;
            end
          end
        end
      end
      default: begin  // S_IDLE, S_DONE
        if (run && ((st == S_IDLE) || (mode != M_X))) begin
          n_st = S_RUN; n_m = mode; n_tick = 6'd0; n_row = 2'd0; n_fstart = 1'b1;
          n_prime = (mode == M_T) ? 2'd2 : (mode == M_X) ? 2'd0 : 2'd1;
          n_ramp = 1'b0; n_k = start_code; n_tripped = 2'b00;
          if (mode == M_X) begin
            n_trip0 = 5'd0; n_trip1 = 5'd0; n_trip0h = 5'd0; n_trip1h = 5'd0;
            n_notrip = 2'b00; n_notriph = 2'b00; n_done = 1'b0;
          end
        end else if (!run && st == S_DONE) begin
          n_st = S_IDLE;   // results and done held until the next start
        end
      end
    endcase
  end

  // ---- output decode from the next state ------------------------------------
  ph_t        nph;
  logic       act, pix, sel_on, sig;
  logic [3:0] rows;
  always_comb begin
    act = (n_st == S_RUN);
    if (act) nph = phase_of(n_m, n_tick);
    else nph = P_NONE;
    pix = (n_m != M_X);
    sel_on = (nph != P_NONE) && (nph != P_RSTPD);
    sig = (nph == P_SEL) || (nph == P_WSIG) || (nph == P_LSIG);
    if (n_m == M_C) rows = n_row[0] ? 4'b1100 : 4'b0011;
    else rows = 4'b0001 << n_row;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_IDLE; m <= M_I; tick <= '0; row <= '0; prime <= '0; ramp <= 1'b0;
      k <= '0; tripped <= '0;
      trip0 <= '0; trip1 <= '0; trip0h <= '0; trip1h <= '0;
      notrip <= '0; notriph <= '0; done <= 1'b0;
      ev <= '0; ev_valid <= 1'b0; ev_masked <= 1'b0; ev_row <= '0;
      gcnt <= '0; fstart <= 1'b0; pe <= 2'b00;
      rst <= '0; rst_ab <= 1'b0; sp <= '0; seln <= '0; selp <= '0; mod <= 1'b0;
      phw <= 1'b0; phl <= 1'b0; wr <= 1'b0; tseln <= 1'b0; tselp <= 1'b0;
      ca <= 1'b0; cb <= 1'b0; cx <= 1'b0; az <= 1'b0; thp <= 1'b0; clk_cmp <= 1'b0;
      code <= '0; half <= 1'b0; tsrc_en <= 1'b0;
    end else begin
      st <= n_st; m <= n_m; tick <= n_tick; row <= n_row; prime <= n_prime;
      ramp <= n_ramp; k <= n_k; tripped <= n_tripped;
      trip0 <= n_trip0; trip1 <= n_trip1; trip0h <= n_trip0h; trip1h <= n_trip1h;
      notrip <= n_notrip; notriph <= n_notriph; done <= n_done;
      ev <= n_ev; ev_valid <= n_ev_valid; ev_masked <= n_ev_masked; ev_row <= n_ev_row;
      gcnt <= n_gcnt; fstart <= n_fstart;
      // rows: reset in C/I reset phase, T reset-PD phase; selects sel..strobe
      rst <= (pix && (nph == P_RESET || nph == P_RSTPD)) ? rows : 4'b0000;
      rst_ab <= (n_m != M_I);
      sp <= (pix && nph == P_WRITE) ? rows : 4'b0000;
      seln <= (pix && sel_on) ? rows : 4'b0000;
      selp <= (pix && sel_on) ? rows : 4'b0000;
      mod <= (act || n_st == S_GAP) && (n_m == M_C);  // held through the gap
      // column phases
      phw <= (nph == P_WSIG) || (nph == P_WREF) || (nph == P_WRITE);
      phl <= (nph == P_LSIG) || (nph == P_LREF);
      wr <= (nph == P_WRITE);
      // VGA: side A samples vmax (ca), side B vmin (cb); in I mode side B samples vmin_sig
      // (cb) and takes vmax_ref through cx, so its transfer is alpha * (vmax_ref - vmin_sig).
      // thp holds the threshold and trim plates through the strobe.
      ca <= (n_m != M_I) && ((nph == P_WSIG) || (nph == P_WREF));
      cb <= (nph == P_LREF) || (nph == P_LSIG && !lsig_last(n_m, n_tick));
      cx <= (nph == P_WREF) && (n_m == M_I);
      az <= (nph == P_WSIG) || (nph == P_LSIG);
      thp <= (nph == P_WREF) || (nph == P_STROBE);
      clk_cmp <= (nph == P_STROBE);
      // test row and test source
      // line pairs that hold a selected row (the test row sits on b0/bb0); a pair with no
      // selected row has no sink or source and must stay out of the extractor's selectors
      pe[0] <= sel_on && (!pix || rows[0] || rows[2]);
      pe[1] <= sel_on && pix && (rows[1] || rows[3]);
      tseln <= !pix && sel_on;
      tselp <= !pix && sel_on;
      code <= (!pix && sig) ? n_k : 5'd0;
      half <= !pix && sig && n_ramp;
      tsrc_en <= act && !pix;
    end
  end

endmodule
