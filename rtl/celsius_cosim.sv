// =========================================================================
// celsius_cosim.sv: the logic in ngspice's d_cosim (Icarus)
// =========================================================================
// File names stay lower case: ngspice lower-cases the sim_args path.
// d_cosim maps the first element of an XSPICE port list to the MSB:
//   din  = {clk, rst_n, en, start, win[3:0], test, ck1, ck2}        11 bits
//   dout = {code[15:0], done, err, busy, tclk1, tclk2}              21 bits
// d_cosim ends the Verilog run without its final blocks: the whole-run
// toggle record is rewritten at every clk rising edge.
// The same coarse precision as the logic (see there): it is the global
// precision, and so the Icarus shim's tick, of the co-simulated design.
`timescale 10ns / 10ns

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
  // Clock nets, named as in the synthesised netlist: the free-running and
  // gated clocks, and each ripple-counter bit that clocks the next stage
  // (pre[k], c1[k], q2[k] clock stage k+1; q2[15] clocks ovf2).
  localparam int NC = 11 + 10 + 16;
  wire [NC-1:0] cnet = {u.q2, u.c1[9:0], u.pre[1:0], u.gck2, u.gck1,
                        u.gclk_s, u.gclk_p, u.gclk_m, u.gclk_l, ck2, ck1, clk};
  function automatic string cname(input int i);
    case (i)
      0: return "clk";
      1: return "ck1";
      2: return "ck2";
      3: return "gclk_l";
      4: return "gclk_m";
      5: return "gclk_p";
      6: return "gclk_s";
      7: return "gck1";
      8: return "gck2";
      9, 10: return $sformatf("pre[%0d]", i - 9);
      default:
        if (i < 21) return $sformatf("c1[%0d]", i - 11);
        else        return $sformatf("q2[%0d]", i - 21);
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
  // 68 bits besides code, lock_cnt and timer, whose widths follow parameters
  wire [$bits(u.code) + 68 + $bits(u.lock_cnt) + $bits(u.timer) - 1:0] state = {
    // clk: main group, lock counter, prescaler, status group
    u.u_rc.m, u.u_rc.q, u.st, u.start_seen, u.done, u.err, u.wsel, u.code,
    u.lock_cnt, u.pre,
    u.u_s_shut.m, u.u_s_shut.q, u.u_s_g.m, u.u_s_g.q,
    u.u_s_m1.m, u.u_s_m1.q, u.u_s_m2.m, u.u_s_m2.q,
    u.st_s, u.m1_d, u.m2_d, u.seen1, u.seen2, u.g_seen, u.timer,
    // ck1
    u.u_s_r1.m, u.u_s_r1.q, u.gate1, u.shut1, u.c1,
    // ck2
    u.g_m, u.g_s, u.q2, u.ovf2,
    // clock-gate latches
    u.u_icg_l.en_l, u.u_icg_m.en_l, u.u_icg_p.en_l, u.u_icg_s.en_l,
    u.u_icg_1.en_l, u.u_icg_2.en_l};
  localparam int NS = $bits(state);
  logic [NS-1:0] state_q;
  longint qtog = 0;
  initial state_q = state;
  always @(state) begin
    for (int i = 0; i < NS; i++)
      if ((state[i] ^ state_q[i]) === 1'b1) qtog++;
    state_q = state;
  end

  // The counts so far, or (since = 1) those since the snapshot r0, f0, q0.
  longint r0[NC], f0[NC], q0;
  task automatic write_record(input integer fd, input real t_s, input bit since);
    $fdisplay(fd, "# celsius_logic toggle record: net rises falls");
    $fdisplay(fd, "time_s %22.15e", t_s);
    for (int i = 0; i < NC; i++)
      $fdisplay(fd, "%-8s %12d %12d", cname(i), rises[i] - (since ? r0[i] : 0),
                falls[i] - (since ? f0[i] : 0));
    $fdisplay(fd, "q_toggles %12d", qtog - (since ? q0 : 0));
    $fdisplay(fd, "end");
  endtask

  string fname, wname;
  integer fd;
  initial begin
    if (!$value$plusargs("toggles=%s", fname)) fname = "logic_toggles.txt";
    if (!$value$plusargs("window=%s", wname)) wname = "logic_toggles_window.txt";
    fd = $fopen(fname, "w");
    if (fd == 0) $display("celsius_cosim: cannot write %s", fname);
  end

  always @(posedge clk) if (fd != 0) begin
    void'($fseek(fd, 0, 0));
    write_record(fd, $realtime / 1s, 0);   // 1s: one second in this unit
    $fflush(fd);
  end

  // Conversion window. Each snapshot is taken one tick after the edge of
  // busy or done, when every event of that clk edge (ripple stages too) has
  // been counted: the window holds the clk edge that raises done, not the one
  // that raises busy.
  realtime t0;
  bit w_open = 0, w_shut = 0;
  integer wfd;
  always @(posedge busy) if (!w_open) begin
    #1;
    for (int i = 0; i < NC; i++) begin r0[i] = rises[i]; f0[i] = falls[i]; end
    q0 = qtog;
    t0 = $realtime;
    w_open = 1;
  end
  always @(posedge done) if (w_open && !w_shut) begin
    #1;
    w_shut = 1;
    wfd = $fopen(wname, "w");
    if (wfd == 0) $display("celsius_cosim: cannot write %s", wname);
    else begin
      write_record(wfd, ($realtime - t0) / 1s, 1);
      $fclose(wfd);
    end
  end

endmodule
