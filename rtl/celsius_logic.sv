// Celsius-Ladder conversion logic.
//
// Counts rising edges of ck2 over a gate of exactly N = 2^W periods of ck1,
// so code = N * f2/f1 (+-1 count from the gate synchroniser). Three clock
// domains: clk (the SoC clock, 32.768 kHz), ck1 (~20 kHz), ck2 (~75 kHz), all
// asynchronous to each other.
//
//   clk  : lock delay after en, START level handling, request/acknowledge,
//          stopped-clock time-out, code register, done/err/busy.
//   ck1  : request synchroniser, gate of N ck1 periods (synchronous counter).
//   ck2  : request and gate synchronisers, ripple counter of ck2 edges.
//
// Power: at 1.8 V a sky130_fd_sc_hd flop costs about 47 fJ per clock period
// (Liberty clock-pin energy plus pin charge), 3.5 nW at 75 kHz. So only the
// request synchronisers see the free-running ck1/ck2; everything else sits
// behind latch-based clock gates, and the ck2 count is a ripple counter
// (about two flops' worth of clock energy for 17 bits).
//
// Reset: rst_n asserts asynchronously everywhere; each domain releases it
// through its own two-flop synchroniser. The request synchronisers r1_*/r2_*
// take rst_n directly: their D input (req) is held low by the clk domain
// through and after reset, so their release cannot be upset by a clock edge.
//
// Handshake (four-phase): req (clk) -> r1_s (ck1) and r2_s (ck2); ck2 shows
// rdy2 once its gated domain runs; ck1 opens the gate once it sees rdy2; ck2
// raises fin2 once the synchronised gate has fallen; clk latches the count and
// drops req; a new request waits until r1_s, r2_s and fin2 are seen low.

`timescale 1ns / 1ps

// Latch-based clock gate: enable captured while ck is low, so gck carries only
// whole clock pulses (maps to sky130_fd_sc_hd__dlxtn + and2).
module celsius_icg (
  input  logic ck,
  input  logic en,
  output logic gck
);
  logic en_l;
  always_latch if (!ck) en_l = en;
  assign gck = ck & en_l;
endmodule

// Two-flop synchroniser with asynchronous reset.
module celsius_sync (
  input  logic ck,
  input  logic rst_n,
  input  logic d,
  output logic q
);
  logic m;
  always_ff @(posedge ck or negedge rst_n)
    if (!rst_n) {q, m} <= 2'b00;
    else        {q, m} <= {m, d};
endmodule

module celsius_logic #(
  parameter int LOCK_CYCLES    = 66,   // >= 2 ms of clk at 32.768 kHz for both loops to lock
  parameter int TIMEOUT_CYCLES = 128   // 3.9 ms of clk without activity of ck1 or ck2 = stopped
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        start,
  input  logic [3:0]  win,
  input  logic        test,
  input  logic        ck1,
  input  logic        ck2,
  output logic [15:0] code,
  output logic        done,
  output logic        err,
  output logic        busy,
  output logic        tclk1,
  output logic        tclk2
);

  // ------------------------------------------------------------------ test
  // Plain AND: test changes only between tester counts, so a runt pulse at
  // its edges is never counted; an AND input costs ~1 fJ a period.
  assign tclk1 = ck1 & test;
  assign tclk2 = ck2 & test;

  // ============================================================ clk domain
  logic rc_n;                       // clk-domain reset, synchronous release
  celsius_sync u_rc (.ck(clk), .rst_n(rst_n), .d(1'b1), .q(rc_n));

  // State: IDLE 00, ARM 01, RUN 11. busy = st[0], req = st[1], both flops.
  logic [1:0] st;
  logic       start_seen;           // a conversion began in this start-high period
  logic       req;
  assign req  = st[1];
  assign busy = st[0];

  // Lock delay: clk periods with en high, counted once, then the clock stops.
  localparam int LW = $clog2(LOCK_CYCLES + 1);
  logic [LW-1:0] lock_cnt;
  logic          locked, lock_en, gclk_l;
  assign locked  = (lock_cnt == LW'(LOCK_CYCLES));
  assign lock_en = en ? !locked : (lock_cnt != '0);
  celsius_icg u_icg_l (.ck(clk), .en(lock_en), .gck(gclk_l));
  always_ff @(posedge gclk_l or negedge rc_n)
    if (!rc_n)   lock_cnt <= '0;
    else if (en) lock_cnt <= lock_cnt + 1'b1;
    else         lock_cnt <= '0;

  // Cross-domain status, sampled only while busy (gated clock gclk_b).
  logic r1_s, r2_s, fin2, gate1;    // from ck1/ck2 domains
  logic [10:0] cnt1;                // ck1 gate counter
  logic [15:0] q2;                  // ck2 ripple counter
  logic        ovf2;                // ck2 count saturated
  logic ack1_s, ack2_s, fin_s;      // synchronised into clk
  logic m1_s, m2_s, m1_d, m2_d;     // activity monitors (counter bits)
  logic seen1, seen2;
  localparam int TW = $clog2(TIMEOUT_CYCLES);
  logic [TW-1:0] timer;
  logic          gclk_b, tmo;

  logic begin_c, abort, clean, arm_go, finish, restart;
  assign begin_c = (st == 2'b00 || st == 2'b10) && locked && start && !start_seen;
  assign tmo     = (timer == TW'(TIMEOUT_CYCLES - 1));
  assign abort   = busy && (!en || !start || tmo);
  // clean: both oscillator domains have seen req low and ck2 cleared fin2;
  // timer != 0 lets the synchronisers refresh after their clock was gated.
  assign clean   = !ack1_s && !ack2_s && !fin_s && (timer != '0);
  assign arm_go  = (st == 2'b01) && !abort && clean;
  assign finish  = (st == 2'b11) && !abort && fin_s;

  celsius_icg u_icg_b (.ck(clk), .en(busy | begin_c), .gck(gclk_b));
  celsius_sync u_s_ack1 (.ck(gclk_b), .rst_n(rc_n), .d(r1_s),    .q(ack1_s));
  celsius_sync u_s_ack2 (.ck(gclk_b), .rst_n(rc_n), .d(r2_s),    .q(ack2_s));
  celsius_sync u_s_fin  (.ck(gclk_b), .rst_n(rc_n), .d(fin2),    .q(fin_s));
  // ck1 counter bit 3 changes every 8 ck1 periods (0.67 ms at 12 kHz); ck2
  // ripple bit 4 every 16 ck2 periods (>= 107 us at 150 kHz, > 3 clk periods,
  // so clk never aliases it away).
  celsius_sync u_s_m1   (.ck(gclk_b), .rst_n(rc_n), .d(cnt1[3]), .q(m1_s));
  celsius_sync u_s_m2   (.ck(gclk_b), .rst_n(rc_n), .d(q2[4]),   .q(m2_s));

  // Time-out: clk periods since both monitors last changed (or since the
  // state last moved). A stopped ck1 or ck2 ends the conversion with err.
  logic s1n, s2n;
  assign s1n     = seen1 | (m1_s ^ m1_d);
  assign s2n     = seen2 | (m2_s ^ m2_d);
  assign restart = begin_c | arm_go | (s1n & s2n);
  always_ff @(posedge gclk_b or negedge rc_n)
    if (!rc_n) begin
      {m1_d, m2_d, seen1, seen2} <= 4'b0000;
      timer <= '0;
    end else begin
      {m1_d, m2_d} <= {m1_s, m2_s};
      seen1 <= s1n & !restart;
      seen2 <= s2n & !restart;
      if (restart)  timer <= '0;
      else if (!tmo) timer <= timer + 1'b1;
    end

  // State, flags (free-running clk: they watch start and en).
  always_ff @(posedge clk or negedge rc_n)
    if (!rc_n) begin
      st <= 2'b00;
      start_seen <= 1'b0;
      done <= 1'b0;
      err  <= 1'b0;
    end else begin
      if (begin_c)     start_seen <= 1'b1;
      else if (!start) start_seen <= 1'b0;

      if (begin_c)     st <= 2'b01;
      else if (abort)  st <= 2'b00;
      else if (arm_go) st <= 2'b11;
      else if (finish) st <= 2'b00;
      else if (st == 2'b10) st <= 2'b00;

      // done/err hold until start falls; an abort by start falling leaves
      // err up until the next conversion begins.
      if (begin_c) begin
        done <= 1'b0;
        err  <= 1'b0;
      end else if (abort) begin
        err <= 1'b1;
      end else if (finish) begin
        done <= 1'b1;
      end else if (start_seen && !start) begin
        done <= 1'b0;
        err  <= 1'b0;
      end
    end

  // Window setting (held for the conversion) and code: clocked on events only.
  logic [2:0] wsel;                 // W - 6, W clamped to 6..11
  logic       gclk_c;
  logic [3:0] wcl;
  assign wcl = (win < 4'd6) ? 4'd6 : (win > 4'd11) ? 4'd11 : win;
  celsius_icg u_icg_c (.ck(clk), .en(begin_c | finish | abort), .gck(gclk_c));
  always_ff @(posedge gclk_c or negedge rc_n)
    if (!rc_n) begin
      wsel <= 3'd0;
      code <= 16'd0;
    end else begin
      if (begin_c) wsel <= 3'(wcl - 4'd6);
      if (abort)       code <= 16'd0;
      else if (finish) code <= ovf2 ? 16'hffff : q2;
    end

  // ============================================================ ck1 domain
  celsius_sync u_s_r1 (.ck(ck1), .rst_n(rst_n), .d(req), .q(r1_s));

  logic rdy2, rdy_s, done1, gck1, rst1_n;
  logic [10:0] last1;
  assign last1 = 11'((12'd1 << (4'(wsel) + 4'd6)) - 12'd1);   // N - 1
  celsius_icg  u_icg_1 (.ck(ck1), .en(r1_s | gate1 | done1 | rdy_s), .gck(gck1));
  celsius_sync u_rs1   (.ck(gck1), .rst_n(rst_n), .d(1'b1), .q(rst1_n));
  celsius_sync u_s_rdy (.ck(gck1), .rst_n(rst1_n), .d(rdy2), .q(rdy_s));

  // Gate high from the ck1 edge that opens it to the edge N periods later.
  always_ff @(posedge gck1 or negedge rst1_n)
    if (!rst1_n) begin
      gate1 <= 1'b0;
      done1 <= 1'b0;
      cnt1  <= 11'd0;
    end else if (!r1_s) begin       // request withdrawn (done or abort)
      gate1 <= 1'b0;
      done1 <= 1'b0;
      cnt1  <= 11'd0;
    end else if (gate1) begin
      if (cnt1 == last1) begin
        gate1 <= 1'b0;
        done1 <= 1'b1;
        cnt1  <= 11'd0;
      end else begin
        cnt1  <= cnt1 + 1'b1;
      end
    end else if (!done1 && rdy_s) begin
      gate1 <= 1'b1;                // ck2 domain is listening: open
    end

  // ============================================================ ck2 domain
  celsius_sync u_s_r2 (.ck(ck2), .rst_n(rst_n), .d(req), .q(r2_s));

  logic gck2, rst2_n, g_m, g_s, g_d, gck2c, clr2_n;
  celsius_icg  u_icg_2 (.ck(ck2), .en(r2_s | rdy2 | g_m | g_s | g_d), .gck(gck2));
  celsius_sync u_rs2   (.ck(gck2), .rst_n(rst_n), .d(1'b1), .q(rst2_n));

  always_ff @(posedge gck2 or negedge rst2_n)
    if (!rst2_n) begin
      {rdy2, g_m, g_s, g_d, fin2} <= 5'b00000;
    end else begin
      rdy2 <= r2_s;
      {g_d, g_s, g_m} <= {g_s, g_m, gate1};
      fin2 <= r2_s & (fin2 | (g_d & !g_s));   // gate seen falling: count final
    end

  // Ripple counter: bit 0 counts gated ck2 rising edges while the
  // synchronised gate is high; bit k toggles on bit k-1 falling. Cleared
  // while no request is pending; sticky overflow saturates the code.
  assign clr2_n = rst2_n & r2_s;
  celsius_icg u_icg_2c (.ck(gck2), .en(g_s), .gck(gck2c));

  logic [16:0] rck;                 // clock of each ripple stage
  assign rck[0] = gck2c;
  for (genvar k = 0; k < 16; k++) begin : g_ripple
    logic q;
    // stage 0 on the rising gated ck2; stage k on the fall of stage k-1
    if (k == 0) begin : g_first
      always_ff @(posedge rck[0] or negedge clr2_n)
        if (!clr2_n) q <= 1'b0;
        else         q <= !q;
    end else begin : g_next
      always_ff @(negedge rck[k] or negedge clr2_n)
        if (!clr2_n) q <= 1'b0;
        else         q <= !q;
    end
    assign q2[k]    = q;
    assign rck[k+1] = q;
  end

  always_ff @(negedge rck[16] or negedge clr2_n)
    if (!clr2_n) ovf2 <= 1'b0;
    else         ovf2 <= 1'b1;

endmodule
