// d_cosim wrapper of celsius_logic for ngspice/XSPICE with Icarus (ivlng).
// Simulation only: the logic itself is rtl/celsius_logic.sv.
//
// Build, from the repository root (file names stay lower case: ngspice
// lower-cases the sim_args path):
//   mkdir -p build && iverilog -g2012 -s celsius_cosim \
//       -o build/celsius_cosim.vvp rtl/celsius_logic.sv rtl/celsius_cosim.sv
// Use in a deck:
//   .model celsius_dig d_cosim simulation="ivlng" sim_args=["$ROOT/build/celsius_cosim.vvp"]
//   acos [clk rst_n en start win3 win2 win1 win0 test ck1 ck2]
//   +    [code15 .. code0 done err busy tclk1 tclk2] celsius_dig
//
// One input and one output vector (d_cosim maps the first element of an
// XSPICE port list to the most significant bit):
//   din  = {clk, rst_n, en, start, win[3:0], test, ck1, ck2}        11 bits
//   dout = {code[15:0], done, err, busy, tclk1, tclk2}              21 bits
//
// Toggle record for the logic power estimate: at every clk rising edge the
// file named by +toggles=FILE (default logic_toggles.txt, in the run folder)
// is rewritten in place with the rising and falling edges counted so far on
// each clock net of the logic, the total of flop and latch output toggles,
// and the simulated time. Rewritten rather than appended, because d_cosim
// ends the Verilog run without executing final blocks.

`timescale 1ns / 1ps

module celsius_cosim (
  input  wire [10:0] din,
  output wire [20:0] dout
);

  wire clk   = din[10];
  wire rst_n = din[9];
  wire en    = din[8];
  wire start = din[7];
  wire [3:0] win = din[6:3];
  wire test  = din[2];
  wire ck1   = din[1];
  wire ck2   = din[0];

  wire [15:0] code;
  wire done, err, busy, tclk1, tclk2;

  celsius_logic u (
    .clk, .rst_n, .en, .start, .win, .test, .ck1, .ck2,
    .code, .done, .err, .busy, .tclk1, .tclk2);

  assign dout = {code, done, err, busy, tclk1, tclk2};

  // ------------------------------------------------------- toggle record
  // Clock nets, named as in the synthesised netlist (rck[k] is ripple stage
  // k's clock, the output of stage k-1).
  localparam int NC = 25;
  wire [NC-1:0] cnet = {u.rck[16:1], u.gck2c, u.gck2, u.gck1,
                        u.gclk_c, u.gclk_b, u.gclk_l, ck2, ck1, clk};
  function automatic string cname(input int i);
    case (i)
      0: return "clk";
      1: return "ck1";
      2: return "ck2";
      3: return "gclk_l";
      4: return "gclk_b";
      5: return "gclk_c";
      6: return "gck1";
      7: return "gck2";
      8: return "gck2c";
      default: return $sformatf("rck[%0d]", i - 8);
    endcase
  endfunction

  // Edges between known levels only (the first X to 0 is no edge).
  longint rises[NC], falls[NC];
  for (genvar i = 0; i < NC; i++) begin : g_cnt
    logic prev = 1'bx;
    always @(cnet[i]) begin
      if (prev === 1'b0 && cnet[i] === 1'b1) rises[i]++;
      if (prev === 1'b1 && cnet[i] === 1'b0) falls[i]++;
      prev = cnet[i];
    end
  end

  // Every flop and latch output of the logic (data toggles).
  wire [104:0] state = {
    u.u_rc.m, u.u_rc.q, u.st, u.start_seen, u.done, u.err, u.lock_cnt,
    u.u_s_ack1.m, u.u_s_ack1.q, u.u_s_ack2.m, u.u_s_ack2.q,
    u.u_s_fin.m, u.u_s_fin.q, u.u_s_m1.m, u.u_s_m1.q, u.u_s_m2.m, u.u_s_m2.q,
    u.m1_d, u.m2_d, u.seen1, u.seen2, u.timer, u.wsel, u.code,
    u.u_s_r1.m, u.u_s_r1.q, u.u_rs1.m, u.u_rs1.q, u.u_s_rdy.m, u.u_s_rdy.q,
    u.gate1, u.done1, u.cnt1,
    u.u_s_r2.m, u.u_s_r2.q, u.u_rs2.m, u.u_rs2.q,
    u.rdy2, u.g_m, u.g_s, u.g_d, u.fin2, u.q2, u.ovf2,
    u.u_icg_l.en_l, u.u_icg_b.en_l, u.u_icg_c.en_l, u.u_icg_1.en_l,
    u.u_icg_2.en_l, u.u_icg_2c.en_l};
  logic [104:0] state_q;
  longint qtog = 0;
  initial state_q = state;
  always @(state) begin
    for (int i = 0; i < 105; i++)
      if ((state[i] ^ state_q[i]) === 1'b1) qtog++;
    state_q = state;
  end

  string fname;
  integer fd;
  initial begin
    if (!$value$plusargs("toggles=%s", fname)) fname = "logic_toggles.txt";
    fd = $fopen(fname, "w");
    if (fd == 0) $display("celsius_cosim: cannot write %s", fname);
  end

  always @(posedge clk) if (fd != 0) begin
    $fseek(fd, 0, 0);
    $fdisplay(fd, "# celsius_logic toggle record: net rises falls");
    $fdisplay(fd, "time_s %22.15e", $realtime * 1e-9);
    for (int i = 0; i < NC; i++)
      $fdisplay(fd, "%-8s %12d %12d", cname(i), rises[i], falls[i]);
    $fdisplay(fd, "q_toggles %12d", qtog);
    $fdisplay(fd, "end");
    $fflush(fd);
  end

endmodule
