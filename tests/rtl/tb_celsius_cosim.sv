// =========================================================================
// tb_celsius_cosim.sv: the d_cosim wrapper driven as in the convert deck
// =========================================================================

`timescale 1ns / 1ps

module tb_celsius_cosim;
  localparam real TCLK = 1.0e9 / 32768.0;          // ns
  logic clk = 0, rst_n = 0, en = 0, start = 0, test = 1, ck1 = 0, ck2 = 0;
  wire [10:0] din = {clk, rst_n, en, start, 4'd6, test, ck1, ck2};
  wire [20:0] dout;
  celsius_cosim u (.din, .dout);

  initial begin #1us;  forever #(TCLK / 2.0) clk = !clk; end
  initial begin #7us;  forever #25us ck1 = !ck1; end
  initial begin #3us;  forever #6.640106us ck2 = !ck2; end

  initial begin
    #(3 * TCLK + 2000) rst_n = 1;
    #(2 * TCLK) en = 1;
    #(35 * TCLK) start = 1;
    #(7ms - 40 * TCLK);
    $display("done = %0d", dout[4]);
    $display("err = %0d", dout[3]);
    $display("code = %0d", dout[20:5]);
    $finish;
  end
endmodule
