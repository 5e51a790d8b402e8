`timescale 1ns / 1ps
// Records the readout's pin levels at every half tick, for benches that replay them as PWL.
module readout_record;

  logic       clk = 1'b0, rst_n = 1'b1, run = 1'b0;
  logic [1:0] mode = 2'b10, event_in = 2'b00;
  logic [4:0] start_code = 5'd0;
  logic [7:0] gap = 8'd0;
  logic [3:0] rst, sp, seln, selp;
  logic rst_ab, mod, phw, phl, wr, tseln, tselp, ca, cb, az, thp, clk_cmp;
  logic [4:0] code, trip0, trip1, trip0h, trip1h;
  logic half, tsrc_en, ev_valid, ev_masked, done, fstart;
  logic [1:0] ev, ev_row, notrip, notriph, pe;

  readout dut (.*);

  always #125 clk = ~clk;

  int ticks = 100, start_tick = 4, m = 2, sc = 0, g = 0;

  // one line a half tick, sampled 1 ns before the next clock edge
  initial begin
    void'($value$plusargs("ticks=%d", ticks));
    void'($value$plusargs("start=%d", start_tick));
    void'($value$plusargs("mode=%d", m));
    void'($value$plusargs("start_code=%d", sc));
    void'($value$plusargs("gap=%d", g));
    mode = m[1:0];
    start_code = sc[4:0];
    gap = g[7:0];
    $display("# half rst rst_ab sp seln selp mod phw phl wr tseln tselp ca cb az thp clk_cmp code half tsrc_en pe");
    // a reset edge: the asynchronous reset acts on its fall
    #0.5 rst_n = 1'b0;
    #0.5 rst_n = 1'b1;
    #123;
    for (int h = 0; h < 2 * ticks; h++) begin
      if (h == 2 * start_tick) run = 1'b1;
      $display("%0d %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b", h,
               rst, rst_ab, sp, seln, selp, mod, phw, phl, wr, tseln, tselp, ca, cb, az, thp,
               clk_cmp, code, half, tsrc_en, pe);
      #125;
    end
    $finish;
  end

endmodule
