// =========================================================================
// tb_celsius_reset.sv: no unknown output after reset
// =========================================================================

`timescale 1ns / 1ps

module tb_celsius_reset;

  logic clk = 0, rst_n = 1, en = 0, start = 0, test = 0, ck1 = 0, ck2 = 0;
  logic [3:0]  win = 4'd6;
  logic [15:0] code;
  logic done, err, busy, tclk1, tclk2;

  celsius_logic u (
    .clk, .rst_n, .en, .start, .win, .test, .ck1, .ck2,
    .code, .done, .err, .busy, .tclk1, .tclk2);

  always #15258.789ns clk = !clk;     // 32.768 kHz
  always #25us        ck1 = !ck1;     // 20 kHz
  initial begin
    #1.7us;
    forever #6.640106us ck2 = !ck2;   // 75.3 kHz
  end

  // Sticky per-bit record of unknown outputs, watched on every output change
  // and sampled on every clock edge once the first reset has been released.
  logic [20:0] seen_x = '0;
  bit watching = 0;
  wire [20:0] outs = {code, done, err, busy, tclk1, tclk2};
  task automatic sample;
    if (watching)
      for (int i = 0; i < 21; i++)
        if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen_x[i] = 1'b1;
  endtask
  always @(outs)      sample;
  always @(clk)       sample;
  always @(ck1)       sample;
  always @(ck2)       sample;

  int n_x;
  initial begin
    #2us  rst_n = 0;                  // asynchronous assert, clocks running
    #200us rst_n = 1;
    watching = 1;
    #1us  sample;
    // a conversion with test mode on
    en = 1; test = 1;
    #2.2ms start = 1;
    #4ms;
    // reset in the middle of a second window
    start = 0;
    #100us start = 1;
    #2.5ms rst_n = 0;
    #100us rst_n = 1;
    #1ms;
    n_x = 0;
    for (int i = 0; i < 21; i++) n_x += seen_x[i];
    if (n_x != 0) $display("unknown output bits (code,done,err,busy,tclk1,tclk2): %b", seen_x);
    $display("x_outputs = %0d", n_x);
    $display("%0d passed, %0d failed", (n_x == 0) ? 1 : 0, (n_x == 0) ? 0 : 1);
    $finish;
  end

endmodule
