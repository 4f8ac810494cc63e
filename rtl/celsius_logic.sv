// =========================================================================
// celsius_logic.sv: conversion logic, code = 2^W * f2/f1
// =========================================================================
// Clock domains clk, ck1, ck2: asynchronous to each other.

// Time precision 10 ns: the logic has no delays, and in ngspice's d_cosim
// the Icarus shim's tick is the global precision; a rejected SPICE step backs
// up less than 1 ns, which a 10 ns tick never shows as a time reversal.
`timescale 10ns / 10ns

// Latch-based clock gate: enable captured while ck is low, so gck carries only
// whole clock pulses (maps to sky130_fd_sc_hd__dlxtn + and2). The enable must
// be steady from the fall of ck to its rise: made of flops on ck (or on a
// clock gated from it) and of inputs synchronous to ck.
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

// Ripple counter: stage 0 toggles on a rising ck edge while inc is high,
// stage k on the fall of stage k-1. Cleared while clr_n is low. Each output
// is a flop's, so any one bit can cross to another domain.
module celsius_ripple #(
  parameter int W = 8
) (
  input  logic         ck,
  input  logic         inc,
  input  logic         clr_n,
  output logic [W-1:0] q
);
  for (genvar k = 0; k < W; k++) begin : g_stage
    logic s;
    if (k == 0) begin : g_first
      always_ff @(posedge ck or negedge clr_n)
        if (!clr_n)   s <= 1'b0;
        else if (inc) s <= !s;
    end else begin : g_next
      always_ff @(negedge q[k-1] or negedge clr_n)
        if (!clr_n) s <= 1'b0;
        else        s <= !s;
    end
    assign q[k] = s;
  end
endmodule

module celsius_logic #(
  parameter int LOCK_CYCLES    = 66,   // >= 2 ms of clk at 32.768 kHz for both loops to lock
  parameter int TIMEOUT_CYCLES = 512   // 15.6 ms of clk without activity of ck1 or ck2 = stopped
                                       // (a multiple of 8: counted in status ticks)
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

  // Signals that cross domains (each a flop output).
  logic        req;                 // clk -> ck1: conversion requested
  logic        r1_s;                // ck1: req synchronised; clears ck1 and the ck2 counter while low
  logic        gate1;               // ck1 -> ck2: the gate, N ck1 periods
  logic        shut1;               // ck1 -> clk: the gate has closed
  logic        g_s;                 // ck2 -> clk: the gate as ck2 counts it
  logic [10:0] c1;                  // ck1 gate counter; bit 5 -> clk (activity)
  logic [15:0] q2;                  // ck2 count; bit 6 -> clk (activity), all -> code
  logic        ovf2;                // ck2 count passed 2^16 - 1

  // ============================================================ clk domain
  localparam logic [1:0] IDLE = 2'b00, ARM = 2'b01, RUN = 2'b11;

  logic rc_n;                       // clk-domain reset, synchronous release
  logic gclk_m, en_m;               // main group clock and its enable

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

  // ---- status group, at clk/8: a 3-stage ripple prescaler runs while the
  // state or the status group's copy of it is not idle, or while ck1 or ck2
  // has not yet been seen back at rest (drain; with ck1 stopped after its
  // gate shut, until ck1 runs again); the group is clocked on the clk edges
  // where the prescaler reads 0.
  localparam int TT = TIMEOUT_CYCLES / 8;        // time-out in status ticks
  localparam int TW = $clog2(TT);
  logic [1:0]    st, st_s;          // state; its copy as of the last tick
  logic          shut_s, gs_s;      // shut1, g_s synchronised
  logic          m1_s, m2_s, m1_d, m2_d;  // activity monitors and their last values
  logic          seen1, seen2, g_seen;
  logic [TW-1:0] timer;
  logic [2:0]    pre;
  logic          run_p, gclk_p, gclk_s, tmo, s1n, s2n, restart;

  assign run_p = (st != IDLE) || (st_s != IDLE) || shut_s || gs_s;
  celsius_icg    u_icg_p (.ck(clk), .en(run_p), .gck(gclk_p));
  celsius_ripple #(.W(3)) u_pre (.ck(gclk_p), .inc(1'b1), .clr_n(rc_n), .q(pre));
  celsius_icg    u_icg_s (.ck(clk), .en(run_p && pre == 3'd0), .gck(gclk_s));

  celsius_sync u_s_shut (.ck(gclk_s), .rst_n(rc_n), .d(shut1), .q(shut_s));
  celsius_sync u_s_g    (.ck(gclk_s), .rst_n(rc_n), .d(g_s),   .q(gs_s));
  // Monitors: c1[5] changes every 32 ck1 periods (>= 427 us up to 75 kHz),
  // q2[6] every 64 ck2 periods (>= 427 us up to 150 kHz): more than a tick
  // (244 us) apart, so no two changes cancel between ticks. The slowest
  // clocks the bench runs, ck1 at 4 kHz and ck2 at 20 kHz, change them every
  // 8 ms and 3.2 ms, inside the time-out.
  celsius_sync u_s_m1   (.ck(gclk_s), .rst_n(rc_n), .d(c1[5]), .q(m1_s));
  celsius_sync u_s_m2   (.ck(gclk_s), .rst_n(rc_n), .d(q2[6]), .q(m2_s));

  // Time-out: ticks since both monitors last changed, or since the state
  // last moved. A stopped ck1 or ck2 ends the conversion with err.
  assign s1n     = seen1 | (m1_s ^ m1_d);
  assign s2n     = seen2 | (m2_s ^ m2_d);
  assign restart = (st != st_s) | (s1n & s2n);
  assign tmo     = (timer == TW'(TT - 1)) && (st == st_s);   // a fresh state has a fresh timer
  always_ff @(posedge gclk_s or negedge rc_n)
    if (!rc_n) begin
      st_s <= IDLE;
      {m1_d, m2_d, seen1, seen2, g_seen} <= 5'b00000;
      timer <= '0;
    end else begin
      st_s <= st;
      {m1_d, m2_d} <= {m1_s, m2_s};
      seen1 <= s1n & !restart;
      seen2 <= s2n & !restart;
      g_seen <= (st == RUN) & (g_seen | gs_s);   // ck2 has followed the gate up
      if (restart)   timer <= '0;
      else if (!tmo) timer <= timer + 1'b1;
    end

  // ---- main group: rc_n's synchroniser, state, flags, window, code.
  logic       start_seen;           // a conversion began in this start-high period
  logic [2:0] wsel;                 // W - 6, W clamped to 6..11
  logic [3:0] wcl;
  logic [1:0] st_nx;
  logic       seen_nx, done_nx, err_nx;
  logic [2:0] wsel_nx;
  logic [15:0] code_nx;
  logic begin_c, abort, arm_go, finish;

  assign req  = st[1];
  assign busy = st[0];
  assign wcl  = (win < 4'd6) ? 4'd6 : (win > 4'd11) ? 4'd11 : win;

  assign begin_c = (st == IDLE || st == 2'b10) && locked && start && !start_seen;
  assign abort   = busy && (!en || !start || tmo);
  assign arm_go  = (st == ARM) && !abort && !shut_s && !gs_s;   // ck1 and ck2 at rest
  assign finish  = (st == RUN) && !abort && g_seen && shut_s && !gs_s;

  always_comb begin
    st_nx   = st;
    seen_nx = start_seen;
    done_nx = done;
    err_nx  = err;
    wsel_nx = wsel;
    code_nx = code;
    if (begin_c)     seen_nx = 1'b1;
    else if (!start) seen_nx = 1'b0;
    if (begin_c)          st_nx = ARM;
    else if (abort)       st_nx = IDLE;
    else if (arm_go)      st_nx = RUN;
    else if (finish)      st_nx = IDLE;
    else if (st == 2'b10) st_nx = IDLE;
    // done/err hold until start falls; an abort by start falling leaves err
    // up until the next conversion begins.
    if (begin_c) begin
      done_nx = 1'b0;
      err_nx  = 1'b0;
    end else if (abort) begin
      err_nx = 1'b1;
    end else if (finish) begin
      done_nx = 1'b1;
    end else if (start_seen && !start) begin
      done_nx = 1'b0;
      err_nx  = 1'b0;
    end
    if (begin_c) wsel_nx = 3'(wcl - 4'd6);
    if (abort)       code_nx = 16'd0;
    else if (finish) code_nx = ovf2 ? 16'hffff : q2;
  end

  // Clocked only when state or flags change (code and window change only
  // with the state, so the enable needs no term of the ck2 count), and until
  // the reset synchroniser has released.
  assign en_m = !rc_n || {st_nx, seen_nx, done_nx, err_nx} != {st, start_seen, done, err};
  celsius_icg  u_icg_m (.ck(clk), .en(en_m), .gck(gclk_m));
  celsius_sync u_rc    (.ck(gclk_m), .rst_n(rst_n), .d(1'b1), .q(rc_n));
  always_ff @(posedge gclk_m or negedge rc_n)
    if (!rc_n) begin
      st <= IDLE;
      {start_seen, done, err} <= 3'b000;
      wsel <= 3'd0;
      code <= 16'd0;
    end else begin
      st <= st_nx;
      {start_seen, done, err} <= {seen_nx, done_nx, err_nx};
      wsel <= wsel_nx;
      code <= code_nx;
    end

  // ============================================================ ck1 domain
  celsius_sync u_s_r1 (.ck(ck1), .rst_n(rst_n), .d(req), .q(r1_s));

  // Gate high from the ck1 edge that opens it to the edge N periods later;
  // the gated clock runs from the request until the gate has shut.
  logic gck1, last1;
  logic [10:0] mask1;
  assign mask1 = 11'((12'd1 << (4'(wsel) + 4'd6)) - 12'd1);   // N - 1
  assign last1 = &(c1 | ~mask1);                             // count = N - 1
  celsius_icg    u_icg_1 (.ck(ck1), .en(r1_s & !shut1), .gck(gck1));
  celsius_ripple #(.W(11)) u_c1 (.ck(gck1), .inc(gate1), .clr_n(r1_s), .q(c1));
  always_ff @(posedge gck1 or negedge r1_s)
    if (!r1_s) begin
      gate1 <= 1'b0;
      shut1 <= 1'b0;
    end else if (gate1) begin
      if (last1) begin
        gate1 <= 1'b0;
        shut1 <= 1'b1;
      end
    end else if (!shut1) begin
      gate1 <= 1'b1;
    end

  // ============================================================ ck2 domain
  // Gate synchroniser: g_m on the free-running ck2, g_s on ck2 gated by
  // g_m | g_s, so nothing of ck2 beyond g_m and the gate latch is clocked
  // outside the window. (The gate latch reads g_m half a period after the
  // edge that may leave it metastable: >= 3.3 us at 150 kHz.) The counter
  // counts the gck2 edges at which g_s is high.
  logic g_m, gck2;
  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n) g_m <= 1'b0;
    else        g_m <= gate1;
  celsius_icg u_icg_2 (.ck(ck2), .en(g_m | g_s), .gck(gck2));
  always_ff @(posedge gck2 or negedge rst_n)
    if (!rst_n) g_s <= 1'b0;
    else        g_s <= g_m;

  celsius_ripple #(.W(16)) u_q2 (.ck(gck2), .inc(g_s), .clr_n(r1_s), .q(q2));
  always_ff @(negedge q2[15] or negedge r1_s)   // sticky: the code saturates
    if (!r1_s) ovf2 <= 1'b0;
    else       ovf2 <= 1'b1;

endmodule
