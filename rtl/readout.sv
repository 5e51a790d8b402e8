`timescale 1ns / 1ps
// Bectra readout controller: pixel, column and test-source controls from one 4 MHz clock.
module readout (
    input  logic       clk,
    input  logic       rst_n,        // asynchronous, active low
    input  logic [1:0] mode,         // 00 I, 01 T, 10 C, 11 test
    input  logic       run,
    input  logic [1:0] event_in,     // comparator decisions, column 1..0
    input  logic [4:0] start_code,   // first code of each ramp (benches; 0 on the chip)
    input  logic [7:0] gap,          // idle ticks after each I, T or C frame
    output logic [3:0] rst,
    output logic       rst_ab,       // RST low level vab (T, C, test)
    output logic [3:0] sp,
    output logic [3:0] seln,
    output logic [3:0] selp,         // active high here
    output logic       mod,
    output logic       phw,
    output logic       phl,
    output logic       wr,
    output logic       tseln,
    output logic       tselp,
    output logic       ca,
    output logic       cb,
    output logic       az,
    output logic       thp,
    output logic       clk_cmp,
    output logic [4:0] code,
    output logic       half,
    output logic       tsrc_en,
    output logic [1:0] ev,
    output logic       ev_valid,
    output logic       ev_masked,
    output logic [1:0] ev_row,       // row read, or the first row of the pair in C
    output logic [4:0] trip0,
    output logic [4:0] trip1,
    output logic [1:0] notrip,
    output logic [4:0] trip0h,
    output logic [4:0] trip1h,
    output logic [1:0] notriph,
    output logic       done,
    output logic       fstart,       // first slot of a frame or a ramp
    output logic [1:0] pe            // line-pair enables: pe[0] b0/bb0, pe[1] b1/bb1
);

  // ---- phase lengths (ticks of 250 ns)
  localparam int N_SEL = 1;
  localparam int N_W = 4;        // W_sig, W_ref: the extractor settles to 0.5 mV in 0.8 us at ss
  localparam int N_L = 4;        // L_sig, L_ref: 0.98 us at ss_hot
  localparam int N_L_I = 5;      // I-mode L_sig: vp may fall from vdd to a bright row's level
  localparam int N_RST = 2;      // reset (C, I, test); two ticks at least for the split falls
  localparam int N_WR = 8;       // write S := PD (T, I); SP opens one tick before wr ends
  localparam int N_STB = 1;
  localparam int N_RPD = 2;      // reset PD after the strobe (T)
  localparam int N_AZ_PRIME = 10;  // auto-zero pulses on entry, one tick on and one off

  localparam int SLOT_T = N_SEL + 2 * N_W + 2 * N_L + N_WR + N_STB + N_RPD;
  localparam int SLOT_C = N_SEL + 2 * N_W + 2 * N_L + N_RST + N_STB;
  localparam int SLOT_I = N_SEL + N_L_I + N_RST + N_WR + N_L + N_STB;
  localparam int N_PRIME_TICKS = 2 * N_AZ_PRIME;

  localparam logic [1:0] M_I = 2'b00, M_T = 2'b01, M_C = 2'b10, M_X = 2'b11;

  typedef enum logic [2:0] {S_IDLE, S_PRIME, S_RUN, S_GAP, S_DONE} st_t;
  typedef enum logic [3:0] {
    P_NONE, P_SEL, P_WSIG, P_LSIG, P_WRITE, P_RESET, P_LREF, P_WREF, P_STROBE, P_RSTPD
  } ph_t;

  // phase ends, counted from the sel tick
  localparam int TW1 = N_SEL + N_W, TL1 = TW1 + N_L, TWR = TL1 + N_WR,
                 TL2 = TWR + N_L, TW2 = TL2 + N_W, TK = TW2 + N_STB;
  localparam int IL1 = N_SEL + N_L_I, IRS = IL1 + N_RST, IWR = IRS + N_WR,
                 IL2 = IWR + N_L;
  localparam int CW1 = N_SEL + N_W, CL1 = CW1 + N_L, CRS = CL1 + N_RST,
                 CL2 = CRS + N_L, CW2 = CL2 + N_W;

  function automatic logic [5:0] slot_last(input logic [1:0] mm);
    case (mm)
      M_T:     slot_last = 6'(SLOT_T - 1);
      M_I:     slot_last = 6'(SLOT_I - 1);
      default: slot_last = 6'(SLOT_C - 1);
    endcase
  endfunction

  // The I-mode sel tick drives no control: vp already sits at vdd before every L phase (V1).
  function automatic ph_t phase_of(input logic [1:0] mm, input logic [5:0] t);
    phase_of = P_NONE;
    case (mm)
      M_T: begin
        if (t < N_SEL) phase_of = P_SEL;
        else if (t < TW1) phase_of = P_WSIG;
        else if (t < TL1) phase_of = P_LSIG;
        else if (t < TWR) phase_of = P_WRITE;
        else if (t < TL2) phase_of = P_LREF;
        else if (t < TW2) phase_of = P_WREF;
        else if (t < TK) phase_of = P_STROBE;
        else phase_of = P_RSTPD;
      end
      M_I: begin
        if (t < N_SEL) phase_of = P_SEL;
        else if (t < IL1) phase_of = P_LSIG;
        else if (t < IRS) phase_of = P_RESET;
        else if (t < IWR) phase_of = P_WRITE;
        else if (t < IL2) phase_of = P_LREF;
        else phase_of = P_STROBE;
      end
      default: begin
        if (t < N_SEL) phase_of = P_SEL;
        else if (t < CW1) phase_of = P_WSIG;
        else if (t < CL1) phase_of = P_LSIG;
        else if (t < CRS) phase_of = P_RESET;
        else if (t < CL2) phase_of = P_LREF;
        else if (t < CW2) phase_of = P_WREF;
        else phase_of = P_STROBE;
      end
    endcase
  endfunction

  // The tick after L_sig: az stays high one tick longer than cb, so that cb's switch charge
  // is taken while the summing nodes are still held.
  function automatic logic az_tail(input logic [1:0] mm, input logic [5:0] t);
    case (mm)
      M_T:     az_tail = (t == 6'(TL1));
      M_I:     az_tail = (t == 6'(IL1));
      default: az_tail = (t == 6'(CL1));
    endcase
  endfunction

  // The last tick of a reset phase: only the second group of rows is still in reset.
  function automatic logic reset_last(input logic [1:0] mm, input logic [5:0] t);
    reset_last = (mm == M_I) ? (t == 6'(IRS - 1)) : (t == 6'(CRS - 1));
  endfunction

  // Last tick of the write: SP is open, so its turn-off charge is taken back by the buffer.
  function automatic logic write_last(input logic [1:0] mm, input logic [5:0] t);
    write_last = (mm == M_I) ? (t == 6'(IWR - 1)) : (t == 6'(TWR - 1));
  endfunction

  // Rows read in a slot: T and I one row; C pairing A (0,1) (2,3), pairing B (1,2).
  function automatic logic [3:0] read_rows(input logic [1:0] mm, input logic pb,
                                           input logic [1:0] r);
    if (mm == M_X) read_rows = 4'b0000;
    else if (mm != M_C) read_rows = 4'b0001 << r;
    else if (pb) read_rows = 4'b0110;
    else read_rows = r[0] ? 4'b1100 : 4'b0011;
  endfunction

  // C-mode reset groups. Every slot resets its own pair for the reference read, and each
  // pair of the next frame's pairing is reset, its two rows falling together, in the slot
  // where the later of its rows was read: (1,2) after (2,3) in A, (0,1) and (2,3) in B.
  // The first group falls after the first reset tick, the second at the phase's end, so
  // that at most two RST lines fall onto vab on one edge.
  function automatic logic [3:0] rst_first(input logic pb, input logic [1:0] r);
    if (pb) rst_first = 4'b0011;
    else rst_first = r[0] ? 4'b0110 : 4'b0011;
  endfunction
  function automatic logic [3:0] rst_second(input logic pb, input logic [1:0] r);
    if (pb) rst_second = 4'b1100;
    else rst_second = r[0] ? 4'b1000 : 4'b0000;
  endfunction

  function automatic logic [1:0] mask_frames(input logic [1:0] mm);
    case (mm)
      M_T:     mask_frames = 2'd2;
      M_X:     mask_frames = 2'd0;
      default: mask_frames = 2'd1;
    endcase
  endfunction

  // ---- state
  st_t        st, n_st;
  logic [1:0] m, n_m;
  logic [5:0] tick, n_tick;    // slot tick, or burst tick in S_PRIME
  logic [1:0] row, n_row;      // row (T, I) or slot of the frame (C)
  logic       pb, n_pb;        // C pairing: 0 A, 1 B
  logic [1:0] prime, n_prime;  // frames still masked
  logic       ramp, n_ramp;    // 0 base ramp, 1 half-LSB ramp
  logic [4:0] k, n_k;
  logic [1:0] tripped, n_tripped;
  logic [4:0] n_trip0, n_trip1, n_trip0h, n_trip1h;
  logic [1:0] n_notrip, n_notriph;
  logic       n_done;
  logic [7:0] gcnt, n_gcnt;
  logic       n_fstart;
  logic [1:0] n_ev, n_ev_row;
  logic       n_ev_valid, n_ev_masked;

  ph_t        ph;
  logic       last, frame_end, entry;
  logic [1:0] hit, t_after;

  always_comb begin
    n_st = st; n_m = m; n_tick = tick; n_row = row; n_pb = pb; n_prime = prime;
    n_ramp = ramp; n_k = k; n_tripped = tripped;
    n_trip0 = trip0; n_trip1 = trip1; n_trip0h = trip0h; n_trip1h = trip1h;
    n_notrip = notrip; n_notriph = notriph; n_done = done;
    n_gcnt = gcnt; n_fstart = 1'b0;
    n_ev = 2'b00; n_ev_valid = 1'b0; n_ev_masked = 1'b0; n_ev_row = ev_row;
    entry = 1'b0;
    ph = phase_of(m, tick);
    last = (tick == slot_last(m));
    frame_end = (m == M_C) ? (pb || row[0]) : (row == 2'd3);
    hit = event_in & ~tripped;
    t_after = tripped | event_in;

    case (st)
      S_PRIME: begin
        if (tick != 6'(N_PRIME_TICKS - 1)) n_tick = tick + 6'd1;
        else if (!run) n_st = S_IDLE;
        else if (mode != m) entry = 1'b1;
        else begin
          n_st = S_RUN; n_tick = '0; n_fstart = 1'b1;
        end
      end

      S_RUN: begin
        // ---- events and trips, at the edge that ends the strobe tick
        if (ph == P_STROBE) begin
          n_ev_valid = 1'b1;
          n_ev_masked = (prime != 2'd0);
          n_ev = event_in & {2{prime == 2'd0}};
          n_ev_row = (m != M_C) ? row : pb ? 2'd1 : {row[0], 1'b0};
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

        // ---- end of a slot
        if (!last) begin
          n_tick = tick + 6'd1;
        end else if (!run) begin
          n_st = S_IDLE; n_tick = '0;
        end else if (mode != m) begin
          entry = 1'b1;
        end else if (m == M_X) begin
          n_tick = '0;
          if ((t_after == 2'b11) || (k == 5'd31)) begin
            // end of a ramp: an untripped column reports 31 and its no-trip bit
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
          n_tick = '0;
          if (frame_end) begin
            n_row = '0;
            if (m == M_C) n_pb = !pb;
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

      S_GAP: begin
        if (gcnt != 8'd0) n_gcnt = gcnt - 8'd1;
        else if (!run) n_st = S_IDLE;
        else if (mode != m) entry = 1'b1;
        else begin
          n_st = S_RUN; n_tick = '0; n_fstart = 1'b1;
        end
      end

      default: begin  // S_IDLE, S_DONE
        if (run && ((st == S_IDLE) || (mode != M_X))) entry = 1'b1;
        else if (!run && st == S_DONE) n_st = S_IDLE;  // results held until the next start
      end
    endcase

    // entry into a mode (a start, or a change of mode): the auto-zero burst, then the first slot
    if (entry) begin
      n_st = S_PRIME; n_m = mode; n_tick = '0; n_row = '0; n_pb = 1'b0;
      n_prime = mask_frames(mode);
      n_ramp = 1'b0; n_k = start_code; n_tripped = 2'b00;
      if (mode == M_X) begin
        n_trip0 = '0; n_trip1 = '0; n_trip0h = '0; n_trip1h = '0;
        n_notrip = '0; n_notriph = '0; n_done = 1'b0;
      end
    end
  end

  // ---- outputs, decoded from the next state and registered
  ph_t        nph;
  logic       act, pix, sig, w_on, l_on, rs_on, az_run;
  logic       stb, stb_half;
  logic       ca_q, cb_q, thp_q, ca_h, cb_h, thp_h;
  logic [3:0] rows, rrows;
  always_comb begin
    act = (n_st == S_RUN);
    if (act) nph = phase_of(n_m, n_tick);
    else nph = P_NONE;
    pix = (n_m != M_X);
    sig = (nph == P_SEL) || (nph == P_WSIG) || (nph == P_LSIG);
    w_on = (nph == P_WSIG) || (nph == P_WREF);
    l_on = (nph == P_LSIG) || (nph == P_LREF);
    rows = read_rows(n_m, n_pb, n_row);
    az_run = act && ((nph == P_WSIG) || (nph == P_LSIG) || az_tail(n_m, n_tick));
    rs_on = pix && (nph == P_RESET);
    if (rs_on && n_m == M_C)
      rrows = reset_last(n_m, n_tick) ? rst_second(n_pb, n_row)
                                      : (rst_first(n_pb, n_row) | rst_second(n_pb, n_row));
    else if (rs_on && n_m == M_I)
      rrows = reset_last(n_m, n_tick) ? 4'b0000 : rows;
    else if (pix && nph == P_RSTPD)
      rrows = rows;
    else
      rrows = 4'b0000;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_IDLE; m <= M_I; tick <= '0; row <= '0; pb <= 1'b0; prime <= '0; ramp <= 1'b0;
      k <= '0; tripped <= '0;
      trip0 <= '0; trip1 <= '0; trip0h <= '0; trip1h <= '0;
      notrip <= '0; notriph <= '0; done <= 1'b0;
      ev <= '0; ev_valid <= 1'b0; ev_masked <= 1'b0; ev_row <= '0;
      gcnt <= '0; fstart <= 1'b0; pe <= 2'b00;
      rst <= '0; rst_ab <= 1'b0; sp <= '0; seln <= '0; selp <= '0; mod <= 1'b0;
      phw <= 1'b0; phl <= 1'b0; wr <= 1'b0; tseln <= 1'b0; tselp <= 1'b0;
      ca_q <= 1'b0; cb_q <= 1'b0; az <= 1'b0; thp_q <= 1'b0; stb <= 1'b0;
      code <= '0; half <= 1'b0; tsrc_en <= 1'b0;
    end else begin
      st <= n_st; m <= n_m; tick <= n_tick; row <= n_row; pb <= n_pb; prime <= n_prime;
      ramp <= n_ramp; k <= n_k; tripped <= n_tripped;
      trip0 <= n_trip0; trip1 <= n_trip1; trip0h <= n_trip0h; trip1h <= n_trip1h;
      notrip <= n_notrip; notriph <= n_notriph; done <= n_done;
      ev <= n_ev; ev_valid <= n_ev_valid; ev_masked <= n_ev_masked; ev_row <= n_ev_row;
      gcnt <= n_gcnt; fstart <= n_fstart;

      // rows: selects gated by phase (NMOS in W and the write, PMOS in L)
      rst <= rrows;
      rst_ab <= (n_m != M_I);
      sp <= (pix && nph == P_WRITE && !write_last(n_m, n_tick)) ? rows : 4'b0000;
      seln <= (pix && (w_on || nph == P_WRITE)) ? rows : 4'b0000;
      selp <= (pix && l_on) ? rows : 4'b0000;
      mod <= (n_st == S_PRIME || act || n_st == S_GAP) && (n_m == M_C);

      // column
      phw <= w_on || (nph == P_WRITE);
      phl <= l_on;
      wr <= (nph == P_WRITE);
      // I mode: side B samples vmin_sig and vmin_ref, side A idle
      ca_q <= (n_m != M_I) && w_on;
      cb_q <= l_on;
      az <= az_run || ((n_st == S_PRIME) && !n_tick[0]);
      thp_q <= (nph == P_WREF) || ((n_m == M_I) && (nph == P_LREF)) || (nph == P_STROBE);
      stb <= (nph == P_STROBE);
      pe[0] <= act && (nph != P_RSTPD) && (!pix || rows[0] || rows[2]);
      pe[1] <= act && (nph != P_RSTPD) && pix && (rows[1] || rows[3]);

      // test row and test source
      tseln <= !pix && w_on;
      tselp <= !pix && l_on;
      code <= (!pix && act && sig) ? n_k : 5'd0;
      half <= !pix && act && sig && n_ramp;
      tsrc_en <= (act || n_st == S_PRIME) && !pix;
    end
  end

  // strobe on the second half of the strobe tick: ca (cb in I) opened on its rising edge, and
  // the comparator resets on the edge that ends it, with the other controls.
  // ca, cb and thp close half a tick into their phase and open on the tick's edge: a bank or
  // plate that opens on an edge is off before the next one closes and kicks the summing nodes.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stb_half <= 1'b0; ca_h <= 1'b0; cb_h <= 1'b0; thp_h <= 1'b0;
    end else begin
      stb_half <= stb; ca_h <= ca_q; cb_h <= cb_q; thp_h <= thp_q;
    end
  end
  assign clk_cmp = stb & stb_half;
  assign ca = ca_q & ca_h;
  assign cb = cb_q & cb_h;
  assign thp = thp_q & thp_h;

endmodule
