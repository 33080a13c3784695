// tb_powerup: tempo_cal powered up in PD in any register state loses no CAL_START
`timescale 1ns / 1ps
// Review finding E1. Each run stops the clock (CLK high, as LCLK rests in PD),
// sets every register to a state (registers.vh, written by rtl/logic_bench.py
// for the RTL or for the routed netlist, +define+GATES), raises PD and gives a
// CAL_START pulse before any CLK edge. The RTL models an asynchronous clear
// only at its edge, so after the state is set the bench acts out the levels of
// ack_n, req_n and run_n (silicon's behaviour); the netlist's cells do it
// themselves. Covered:
// - the 14 registers that PD and CAL_START force (PD presets ack_n, ph, b, vr
//   and skip_f; the CAL_START edge, which the preset acknowledge lets into
//   req_n, clears run_n, which clears done and TRIM): in each of their 2^14
//   states, the other six at random, each holds its forced value after the
//   pulse, and the outputs are those of a search held at its first step;
// - the 6 registers that they do not force (k, r1, rq, hf): in each of their
//   2^6 states, with the forced ones all 0, all 1 and at two random states,
//   PD is released at one of eight phases (both sides of each clock edge) and
//   a whole search follows: seven strobes (a comparator decision each),
//   CAL_DONE on the code of the comparator's offset, no unknown output.
// Together, every power-up state.
module tb_powerup;
  localparam int PERIOD = 250;
  `include "registers.vh"
  `include "check_tally.svh"

  logic PH1 = 1'b0, PH2 = 1'b0, PD = 1'b0, CAL_START = 1'b0, COMP = 1'b0, RATE = 1'b0;
  logic running = 1'b0, gate2 = 1'b0;
  wire  CLK = !(PH2 & gate2);
  wire  CAL_EN, CAL_FIRST, CAL_DONE, SKIP, THR, VEN;
  wire [5:0] TRIM;
  tempo_cal dut (.CLK, .CAL_START, .PD, .COMP, .RATE, .CAL_EN, .CAL_FIRST, .TRIM, .CAL_DONE,
                 .SKIP, .THR, .VEN);

  // Bench phases while running (PH1 0 to 122 ns, PH2 124 to 248 ns), and
  // LCLK's gate, a latch open while PH2 is low.
  initial forever begin
    wait (running);
    PH1 = 1'b1; #122;
    PH1 = 1'b0; #2;
    PH2 = 1'b1; #124;
    PH2 = 1'b0; #2;
  end
  always @(PH2 or PD) if (!PH2) gate2 = !PD;

  // Comparator latch: the trimmed offset's sign at each strobe (a CLK fall in
  // a search's second period), a random bit at other falls.
  int off2 = 0, strobes = 0;
  int unsigned seed = 32'd20261226;
  `include "expected_code.svh"
  always @(negedge CLK)
    if (CAL_EN === 1'b1 && CAL_FIRST === 1'b0) begin
      COMP <= (off2 - (2 * int'(TRIM) - 63)) > 0;
      strobes++;
    end else COMP <= $urandom(seed) & 1;

  int unknowns = 0;
  always @(CLK) if (running && ((^{CAL_EN, CAL_FIRST, TRIM, CAL_DONE, SKIP, THR, VEN}) === 1'bx))
    unknowns++;

`ifndef GATES
  // The levels of the asynchronous controls, in their order.
  task automatic settle_async();
    if (dut.ack_n === 1'b0) begin
      force dut.req_n = 1'b1;
      release dut.req_n;
    end
    if (dut.req_n === 1'b0) begin
      force dut.run_n = 1'b0;
      release dut.run_n;
    end
    if (dut.run_n === 1'b0) begin
      force dut.done = 1'b0;
      force dut.TRIM = 6'b100000;
      release dut.done;
      release dut.TRIM;
    end
  endtask
`endif

  function automatic realtime release_at(input int phase);
    case (phase)
      0: return 1.0;    1: return 60.0;   2: return 121.5;  3: return 123.0;
      4: return 125.0;  5: return 190.0;  6: return 247.0;  default: return 249.0;
    endcase
  endfunction
  int searches = 0;

  // One power-up: state s; with search, the wake at release_at(phase) into the
  // third period and a whole search at offset o2.
  task automatic power_up(input logic [NREG-1:0] s, input bit search, input int phase, input int o2);
    logic [NREG-1:0] r;
    realtime t_run, t_wake;
    string what;
    what = $sformatf("state %b", s);
    load_state(s);
`ifndef GATES
    settle_async();
`endif
    #1 PD = 1'b1;
    #20 CAL_START = 1'b1;
    #300 CAL_START = 1'b0;
    #20;
    read_state(r);
    for (int i = 0; i < NREG; i++)
      if (FORCED_MASK[i])
        check(r[i] === FORCED_VALUE[i], $sformatf("%s: %s is %b after PD and CAL_START (forced: %b)",
                                                  what, reg_name(i), r[i], FORCED_VALUE[i]));
    check(CAL_EN === 1'b1 && CAL_DONE === 1'b0 && CAL_FIRST === 1'b1 && TRIM === 6'b100000
          && SKIP === 1'b0 && VEN === 1'b0 && THR === 1'b0,
          $sformatf("%s: outputs %b %b %b %b %b %b %b after PD and CAL_START", what,
                    CAL_EN, CAL_DONE, CAL_FIRST, TRIM, SKIP, VEN, THR));
    if (!search) begin
      PD = 1'b0;
      return;
    end
    off2 = o2;
    strobes = 0;
    unknowns = 0;
    t_run = $realtime;
    running = 1'b1;
    #(2 * PERIOD + release_at(phase));
    PD = 1'b0;
    t_wake = $realtime;
    fork
      wait (CAL_DONE === 1'b1);
      #(20 * PERIOD);
    join_any
    disable fork;
    #5;
    check(CAL_DONE === 1'b1 && $realtime - t_wake <= 4505,
          $sformatf("%s, release %0.1f ns into a period: CAL_DONE %b %0.0f ns after the wake",
                    what, release_at(phase), CAL_DONE, $realtime - t_wake));
    check(strobes == 7, $sformatf("%s, release %0.1f ns: %0d strobes after the wake (a whole search: 7)",
                                  what, release_at(phase), strobes));
    check(TRIM === 6'(expected_code(o2)), $sformatf("%s: code %0d, the offset's %0d",
                                                    what, TRIM, expected_code(o2)));
    check(unknowns == 0, $sformatf("%s: %0d unknown outputs after the wake", what, unknowns));
    searches++;
    PD = 1'b1;
    #(PERIOD);
    running = 1'b0;
    #(2 * PERIOD);
    PD = 1'b0;
  endtask

  int free[$], forced[$];
  logic [NREG-1:0] s;
  initial begin
    for (int i = 0; i < NREG; i++)
      if (FORCED_MASK[i]) forced.push_back(i);
      else free.push_back(i);
    check(forced.size() == 14 && free.size() == 6,
          $sformatf("%0d forced and %0d free registers (14 and 6)", forced.size(), free.size()));

    // Forcing: every state of the forced registers.
    for (int f = 0; f < (1 << forced.size()); f++) begin
      s = '0;
      foreach (forced[j]) s[forced[j]] = f[j];
      foreach (free[j]) s[free[j]] = $urandom(seed) & 1;
      power_up(s, 1'b0, 0, 0);
    end

    // Searches: every state of the free registers, four of the forced ones.
    for (int f = 0; f < (1 << free.size()); f++)
      for (int pattern = 0; pattern < 4; pattern++) begin
        s = '0;
        foreach (free[j]) s[free[j]] = f[j];
        foreach (forced[j]) s[forced[j]] = pattern == 1 ? 1'b1 : pattern == 0 ? 1'b0 : ($urandom(seed) & 1);
        power_up(s, 1'b1, (f + pattern) % 8, int'($urandom(seed) % 261) - 130);
      end

    $display("powerup_searches = %0d", searches);
    $display("failures = %0d", failed);
    $display("checks: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Watchdog, in simulated time.
  initial begin
    #600ms;
    $display("FAIL: watchdog at %0d ns", $time);
    $display("failures = %0d", failed + 1);
    $finish;
  end
endmodule
