// =========================================================================
// tb_celsius_logic.sv: self-checking bench of the conversion logic
// =========================================================================

`timescale 1ns / 1ps

module tb_celsius_logic;

  localparam int  LOCK = 66;
  localparam int  TMO  = 512;
  localparam real TCLK = 1.0e9 / 32768.0;          // ns

  // Test-mode points: f = I / (C_SC VREF) from cgen's I1, I2 at tt (bench
  // cgen_dc, extracted cgen, CI run of 627924a), as half periods in ps.
  function automatic int tm_c(input int k);                 // C
    return (k == 0) ? 0 : (k == 1) ? 27 : 70;
  endfunction
  function automatic longint tm_h1(input int k);            // 19.20, 20.77, 22.49 kHz
    return (k == 0) ? 26_045_125 : (k == 1) ? 24_077_148 : 22_234_335;
  endfunction
  function automatic longint tm_h2(input int k);            // 64.26, 73.84, 87.36 kHz
    return (k == 0) ? 7_780_908 : (k == 1) ? 6_771_039 : 5_723_395;
  endfunction

  logic clk = 0, rst_n = 0, en = 0, start = 0, test = 0, ck1 = 0, ck2 = 0;
  logic [3:0]  win = 4'd6;
  logic [15:0] code;
  logic done, err, busy, tclk1, tclk2;

  celsius_logic #(.LOCK_CYCLES(LOCK), .TIMEOUT_CYCLES(TMO)) u (
    .clk, .rst_n, .en, .start, .win, .test, .ck1, .ck2,
    .code, .done, .err, .busy, .tclk1, .tclk2);

  // ---------------------------------------------------------------- clocks
  always #(TCLK / 2.0) clk = !clk;

  // Oscillator clocks: half periods in ps (integers, so the reference ratio
  // is exact); run1/run2 = 0 stops a clock where it stands.
  longint h1 = 25_000_000, h2 = 6_640_106;         // 20 kHz, 75.3 kHz
  bit run1 = 1, run2 = 1;
  initial forever begin
    if (run1) begin #(h1 * 1ps); ck1 = !ck1; end
    else #100ns;
  end
  initial begin
    #3us;                                          // unrelated phase
    forever begin
      if (run2) begin #(h2 * 1ps); ck2 = !ck2; end
      else #100ns;
    end
  end

  // ---------------------------------------------------------------- checks
  int checks = 0, failures = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // Edge counters (tester and clock-gating probes).
  // n_cnt: gck2 edges at which the counter's first stage is enabled (g_s is
  // read before the edge's own update).
  int n_tclk1 = 0, n_tclk2 = 0, n_gck1 = 0, n_gck2 = 0, n_cnt = 0, n_gclk_s = 0, n_gclk_p = 0;
  int n_busy = 0;
  always @(posedge tclk1)    n_tclk1++;
  always @(posedge tclk2)    n_tclk2++;
  always @(posedge u.gck1)   n_gck1++;
  always @(posedge u.gck2)   begin n_gck2++; if (u.g_s) n_cnt++; end
  always @(posedge u.gclk_s) n_gclk_s++;
  always @(posedge u.gclk_p) n_gclk_p++;
  always @(posedge busy)     n_busy++;

  // Inputs change 1 us after a clk rising edge, as from an SoC flop.
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
    #1us;
  endtask

  // Known = no X or Z bit. (Icarus 13's $isunknown was seen to return 1 for a
  // fully known concatenation here; the reduction XOR is exact.)
  function automatic bit known(input logic [20:0] v);
    return (^v) !== 1'bx;
  endfunction

  function automatic int wclamp(input int w);
    return (w < 6) ? 6 : (w > 11) ? 11 : w;
  endfunction

  function automatic real expected(input int w);
    return real'(1 << wclamp(w)) * real'(h1) / real'(h2);
  endfunction

  // A stopped clock is seen TMO clk periods after the status group last saw
  // both monitors change: up to 3 ticks of 8 clk periods (a monitor
  // changes at most a tick before the stop, two synchroniser stages) and one
  // tick of rounding after it.
  localparam int TMO_BOUND = TMO + 32;

  // Wait for done or err, at most n clk periods; returns clk periods waited.
  task automatic wait_end(input int n, output int waited);
    waited = 0;
    while (!done && !err && waited < n) begin
      @(posedge clk);
      waited++;
    end
    #1us;
  endtask

  task automatic reset_all;
    rst_n = 0; en = 0; start = 0; test = 0;
    cycles(3);
    rst_n = 1;
    cycles(3);
  endtask

  task automatic lock_up;                          // en high through the lock delay
    en = 1;
    cycles(LOCK + 2);
  endtask

  // One conversion from start rising; checks the result; leaves start high.
  task automatic convert(input int w, input string tag);
    int waited, lim;
    real x;
    win = 4'(w);
    start = 1;
    cycles(1);
    check(busy === 1'b1, {tag, ": busy after start"});
    lim = int'(real'(1 << wclamp(w)) * 2.0 * real'(h1) * 1e-3 / TCLK) + 2 * TMO;
    wait_end(lim, waited);
    x = expected(w);
    check(done === 1'b1 && err === 1'b0, $sformatf("%s: done without err (done=%b err=%b)", tag, done, err));
    check(busy === 1'b0, {tag, ": busy low at done"});
    check(code >= x - 1.0 && code <= x + 1.0,
          $sformatf("%s: W=%0d code %0d, expected %.3f +-1", tag, wclamp(w), code, x));
  endtask

  task automatic finish_start(input string tag);   // start falls: flags clear, code holds
    logic [15:0] c;
    c = code;
    start = 0;
    cycles(2);
    check(done === 1'b0 && err === 1'b0, {tag, ": flags clear when start falls"});
    check(code === c, {tag, ": code holds after start falls"});
  endtask

  task automatic stop_clock(input int which);      // stop in the middle of a window
    if (which == 1) run1 = 0; else run2 = 0;
  endtask

  // ------------------------------------------------------------------ run
  int waited, t0, nb, c0, n1, n2;
  real x;
  bit any_x;

  initial begin
    reset_all;
    // Every output known after reset.
    any_x = !known({code, done, err, busy, tclk1, tclk2});
    check(!any_x, "outputs known after reset");
    check(code === 16'd0 && !done && !err && !busy, "outputs at their reset values");

    // --- start before the lock delay: begins exactly when the lock ends
    start = 1; win = 4'd6;
    cycles(5);
    en = 1;
    t0 = 0;
    while (!busy && t0 < 3 * LOCK) begin @(posedge clk); t0++; end
    check(t0 >= LOCK && t0 <= LOCK + 3,
          $sformatf("start held before lock begins at the lock delay (%0d clk, lock %0d)", t0, LOCK));
    wait_end(4000, waited);
    x = expected(6);
    check(done === 1'b1 && !err, "first conversion done");
    check(code >= x - 1.0 && code <= x + 1.0, $sformatf("first conversion code %0d vs %.3f", code, x));

    // --- START is a level: one conversion per high period
    c0 = code; nb = n_busy;
    cycles(300);
    check(done === 1'b1 && busy === 1'b0, "done holds while start stays high");
    check(code === c0, "code holds while start stays high");
    check(n_busy == nb, "no second conversion while start stays high");
    finish_start("level");

    // --- every window setting, clamped
    for (int w = 0; w < 16; w++) begin
      convert(w, $sformatf("win=%0d", w));
      finish_start($sformatf("win=%0d", w));
    end

    // --- clock gating: nothing clocked in the oscillator domains while idle
    cycles(60);                                    // ck1 clears, the status group drains
    n1 = n_gck1; n2 = n_gck2; nb = n_gclk_p; c0 = n_gclk_s;
    cycles(100);
    check(n_gck1 == n1, "gck1 stopped while idle");
    check(n_gck2 == n2, "gck2 (gate synchroniser, counter) stopped while idle");
    check(n_gclk_p == nb, "clk prescaler stopped while idle");
    check(n_gclk_s == c0, "clk status group stopped while idle");
    nb = n_cnt; n2 = n_gck2;
    convert(6, "gating");
    check(n_cnt - nb == code, $sformatf("counter enabled on %0d edges, code %0d", n_cnt - nb, code));
    check(n_gck2 - n2 <= code + 4,
          $sformatf("ck2 gated clock only in the window (%0d edges, code %0d)", n_gck2 - n2, code));
    finish_start("gating");

    // --- en low mid-window: err, no done
    win = 4'd8; start = 1;
    cycles(20);
    check(busy === 1'b1, "en-drop: busy in window");
    en = 0;
    cycles(3);
    check(err === 1'b1 && done === 1'b0 && busy === 1'b0, "en low mid-window aborts with err");
    check(code === 16'd0, "aborted conversion leaves no code");
    cycles(200);
    check(done === 1'b0 && err === 1'b1, "no done after en-low abort");
    start = 0;
    cycles(2);
    check(err === 1'b0, "err clears when start falls");
    // lock delay restarts after en was low
    en = 1; start = 1;
    t0 = 0;
    while (!busy && t0 < 3 * LOCK) begin @(posedge clk); t0++; end
    check(t0 >= LOCK - 1 && t0 <= LOCK + 3, $sformatf("lock delay restarts after en low (%0d clk)", t0));
    wait_end(4000, waited);
    check(done === 1'b1 && !err, "conversion after relock");
    finish_start("relock");

    // --- start falling mid-window: err, no done, err holds until next begin
    win = 4'd8; start = 1;
    cycles(30);
    start = 0;
    cycles(3);
    check(err === 1'b1 && done === 1'b0 && busy === 1'b0, "start falling mid-window aborts with err");
    cycles(400);
    check(err === 1'b1 && done === 1'b0, "err holds after a start-fall abort, no done");
    convert(7, "after start-fall abort");
    check(err === 1'b0, "err cleared by the next conversion");
    finish_start("after start-fall abort");

    // --- a one-clk START strobe is an aborted conversion, never a short code
    start = 1;
    cycles(1);
    start = 0;
    cycles(400);
    check(err === 1'b1 && done === 1'b0, "one-clk start strobe gives err, not done");
    convert(6, "after strobe");
    finish_start("after strobe");

    // --- stopped ck1 mid-window
    for (int which = 1; which <= 2; which++) begin
      win = 4'd11; start = 1;
      cycles(40);
      check(busy === 1'b1, $sformatf("ck%0d stop: busy", which));
      stop_clock(which);
      t0 = 0;
      while (!err && !done && t0 < 4 * TMO) begin @(posedge clk); t0++; end
      check(err === 1'b1 && done === 1'b0, $sformatf("stopped ck%0d mid-window gives err", which));
      check(t0 <= TMO_BOUND, $sformatf("stopped ck%0d detected within %0d clk (%0d)", which, TMO_BOUND, t0));
      #1us;
      check(busy === 1'b0, $sformatf("stopped ck%0d: busy low", which));
      start = 0;
      cycles(2);
      run1 = 1; run2 = 1;
      cycles(5);
      convert(6, $sformatf("after ck%0d restart", which));
      finish_start($sformatf("after ck%0d restart", which));
    end

    // --- a clock missing from the start
    for (int which = 1; which <= 2; which++) begin
      stop_clock(which);
      cycles(5);
      win = 4'd6; start = 1;
      t0 = 0;
      while (!err && !done && t0 < 4 * TMO) begin @(posedge clk); t0++; end
      check(err === 1'b1 && done === 1'b0, $sformatf("missing ck%0d from the start gives err", which));
      check(t0 <= TMO_BOUND, $sformatf("missing ck%0d detected within %0d clk (%0d)", which, TMO_BOUND, t0));
      start = 0;
      run1 = 1; run2 = 1;
      cycles(5);
      convert(6, $sformatf("after missing ck%0d", which));
      finish_start($sformatf("after missing ck%0d", which));
    end

    // --- test mode: the tester's count over 64 tclk1 periods against code
    test = 1;
    cycles(2);
    fork
      convert(6, "test mode");
      begin
        @(posedge tclk1);                          // the tester's own gate
        n2 = n_tclk2;
        repeat (64) @(posedge tclk1);
        n2 = n_tclk2 - n2;
      end
    join
    check(n2 - int'(code) <= 1 && int'(code) - n2 <= 1,
          $sformatf("tester count %0d against code %0d within 1 LSB", n2, code));
    finish_start("test mode");
    n1 = n_tclk1; n2 = n_tclk2;
    cycles(10);
    check(n_tclk1 - n1 >= 5 && n_tclk2 - n2 >= 20, "tclk1/tclk2 follow ck1/ck2 with test high");
    test = 0;
    cycles(1);
    n1 = n_tclk1; n2 = n_tclk2;
    cycles(20);
    check(n_tclk1 == n1 && n_tclk2 == n2 && tclk1 === 1'b0 && tclk2 === 1'b0,
          "tclk1/tclk2 low with test low");

    // --- test mode at the model's frequencies, 0, 27 and 70 C, every window
    for (int k = 0; k < 3; k++) begin
      h1 = tm_h1(k); h2 = tm_h2(k);
      test = 1;
      cycles(2);
      for (int w = 0; w < 16; w++) begin
        fork
          convert(w, $sformatf("test mode %0d C, win=%0d", tm_c(k), w));
          begin
            @(posedge tclk1);
            n2 = n_tclk2;
            repeat (1 << wclamp(w)) @(posedge tclk1);
            n2 = n_tclk2 - n2;
          end
        join
        check(n2 - int'(code) <= 1 && int'(code) - n2 <= 1,
              $sformatf("test mode %0d C, win=%0d: tester count %0d against code %0d within 1 LSB",
                        tm_c(k), w, n2, code));
        finish_start($sformatf("test mode %0d C, win=%0d", tm_c(k), w));
      end
      test = 0;
    end
    h1 = 25_000_000; h2 = 6_640_106;

    // --- swapped clock speeds (f2 < f1) and unequal ratios both ways
    h1 = 6_640_106; h2 = 25_000_000;
    convert(9, "f2 < f1");
    finish_start("f2 < f1");
    h1 = 25_000_000; h2 = 6_640_106;

    // --- saturation at 2^16 - 1: f1 4 kHz, f2 150 kHz, W = 11 (76800 counts)
    h1 = 125_000_000; h2 = 3_333_333;
    win = 4'd11; start = 1;
    cycles(1);
    wait_end(40000, waited);
    check(done === 1'b1 && !err, "saturating conversion done");
    check(code === 16'hffff, $sformatf("code saturates at 65535 (%0d)", code));
    finish_start("saturation");

    // --- random frequencies, ratios, windows and phases
    for (int i = 0; i < 24; i++) begin
      int w;
      h1 = longint'($urandom_range(20_000_000, 41_666_666));       // f1 12..25 kHz
      h2 = longint'(real'(h1) / (3.3 + 1.1 * real'($urandom_range(0, 1000)) / 1000.0));
      w  = $urandom_range(0, 15);
      cycles($urandom_range(1, 7));
      #($urandom_range(0, 20000) * 1ns);
      convert(w, $sformatf("random %0d (h1 %0d ps, h2 %0d ps)", i, h1, h2));
      finish_start($sformatf("random %0d", i));
    end
    h1 = 25_000_000; h2 = 6_640_106;

    // --- reset in the middle of a window, then a normal conversion
    win = 4'd9; start = 1;
    cycles(40);
    rst_n = 0;
    #5us;
    check(known({code, done, err, busy, tclk1, tclk2}) && code === 16'd0 && !done && !err && !busy,
          $sformatf("reset mid-window clears every output (code %0d done %b err %b busy %b)",
                    code, done, err, busy));
    cycles(2);
    rst_n = 1;
    cycles(2);
    start = 0;
    cycles(2);
    check(!busy && !done && !err, "idle after reset release");
    lock_up;
    convert(6, "after reset");
    finish_start("after reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  // Watchdog: a hung bench is a failure, never a pass.
  initial begin
    #5s;
    $display("FAIL: bench timed out");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $display("%0d passed, %0d failed", checks - failures, failures + 1);
    $finish;
  end

endmodule
