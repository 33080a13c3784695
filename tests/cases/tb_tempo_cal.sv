// tb_tempo_cal: self-checking bench and reset test of tempo_cal, model-free
// +define+GATES: a netlist; +define+POWERUP: random flip-flop states
`timescale 1ns / 1ps
// The clock is tempo_clocks' LCLK = !PH2G, high in PD. The search at 22
// offsets, held and repeated CAL_STARTs, PD at every point of a search and at
// six release phases, CAL_START in PD; then the thermal rate: RATE up and
// down outside a search and inside frames, inside a search both ways, in PD
// both ways, CAL_START inside a frame, PD inside a frame released at four
// phases. Throughout, SKIP, THR and VEN against tests/cases/rate_rules.sv
// after each CLK edge and in PD, and no unknown output after the first
// CAL_START.
module tb_tempo_cal;
  localparam int PERIOD = 250;
  localparam int PH1_HIGH = 122;
  // A restarted search lasts 14 periods from wake; with a clock that rests
  // high in PD its first settling period is the time from wake to the first
  // rise, at least the 126 ns from a PH2 rise to the PH2 fall.
  localparam int MIN_AFTER_WAKE = 13 * PERIOD + 120;
  localparam int NS = 6;
`ifdef GATES
  localparam real SETTLE = 5;
`else
  localparam real SETTLE = 0.001;
`endif

  logic PH1 = 1'b0, PH2 = 1'b0, PD = 1'b0, CAL_START = 1'b0, COMP = 1'b0, RATE = 1'b0;
  logic gate2 = 1'b1;
  wire  CLK = !(PH2 & gate2);
  localparam bit CLK_IN_PD = 1'b1;
  wire  CAL_EN, CAL_FIRST, CAL_DONE, SKIP, THR, VEN;
  wire [5:0] TRIM;

  tempo_cal dut (.CLK, .CAL_START, .PD, .COMP, .RATE, .CAL_EN, .CAL_FIRST, .TRIM, .CAL_DONE,
                 .SKIP, .THR, .VEN);

`ifdef POWERUP
  // Each flip-flop's power-up state, random, set through its own pins
  int unsigned pu_seed = 32'd1;
  logic [255:0] pu;
  initial begin
    void'($value$plusargs("powerup=%d", pu_seed));
    for (int i = 0; i < 8; i++) pu[32*i +: 32] = $urandom(pu_seed);
    `include "powerup.vh"
  end
`endif

  // Bench phases (PH1 0 to 122 ns, PH2 124 to 248 ns) and the clock gate
  // (a latch open while its phase is low).
  initial begin
    #7;
    forever begin
      PH1 = 1'b1; #(PH1_HIGH);
      PH1 = 1'b0; #2;
      PH2 = 1'b1; #(PERIOD - PH1_HIGH - 4);
      PH2 = 1'b0; #2;
    end
  end
  always @(PH2 or PD) if (!PH2) gate2 = !PD;

  // Offset model and comparator latch.
  int off2 = 0;
  int unsigned seed = 32'd20260101;
  `include "expected_code.svh"
  always @(negedge CLK)
    if (CAL_EN && !CAL_FIRST) COMP <= (off2 - (2 * int'(TRIM) - 63)) > 0;
    else COMP <= $urandom(seed) & 1;

  `include "check_tally.svh"

  // No unknown output from the first CAL_START edge on: looked at 1 ps after
  // each output change and each CLK or CAL_START edge, and every 10 ns.
  bit started = 1'b0;
  int unknowns = 0;
  task automatic look();
    if (started && ((^{CAL_EN, CAL_FIRST, TRIM, CAL_DONE, SKIP, THR, VEN}) === 1'bx)) begin
      unknowns++;
      if (unknowns <= 5) $display("FAIL at %0d ns: unknown output %b %b %b %b %b %b %b",
                                  $time, CAL_EN, CAL_FIRST, TRIM, CAL_DONE, SKIP, THR, VEN);
    end
  endtask
  always @(CAL_EN or CAL_FIRST or TRIM or CAL_DONE or SKIP or THR or VEN or CLK or CAL_START) begin
    #(SETTLE);
    look();
  end
  always #10 look();

  // The thermal rate's rules.
  rate_rules #(.NS(NS)) rules (.CLK(CLK), .PD(PD), .RATE(RATE), .CAL_DONE(CAL_DONE), .ARM(started));
`ifndef GATES
  initial #1 check(dut.NS == NS, $sformatf("tempo_cal's NS %0d, the rules' %0d", dut.NS, NS));
`endif
  int rate_fails = 0;
  task automatic rate_check(input string when);
    bit ok;
    if (!rules.known) return;
    ok = SKIP === rules.e_skip && THR === rules.e_thr && VEN === rules.e_ven;
    if (!ok && rate_fails < 20)
      $display("  %s at %0d ns: period %0d (%0d since start, valid from %0d), rq %b, done %b, PD %b: SKIP %b THR %b VEN %b, expected %b %b %b",
               when, $time, rules.p, rules.n, rules.t, rules.rq, CAL_DONE, PD, SKIP, THR, VEN,
               rules.e_skip, rules.e_thr, rules.e_ven);
    if (!ok) rate_fails++;
    check(ok, $sformatf("SKIP, THR, VEN by the thermal rate's rules (%s)", when));
  endtask
  always @(CLK) begin
    #15 rate_check(CLK ? "rise + 15 ns" : "fall + 15 ns");
    #90 rate_check(CLK ? "rise + 105 ns" : "fall + 105 ns");
  end
  always #50 if (PD) rate_check("in PD");

  // RATE changes away from the CLK falls (the PH2 rises, 131 ns into the
  // bench's period), where its first stage takes it.
  task automatic rate_to(input logic v);
    int ph;
    ph = ($time - 7) % PERIOD;
    if (ph > 115 && ph < 135) #(140 - ph);
    RATE = v;
  endtask

  // Period-by-period record of a search: the state just after each CLK rise.
  // A sample is {CAL_EN, CAL_FIRST, CAL_DONE, TRIM[5:0]}.
  logic [8:0] rec[$];
  logic [8:0] want[$];  // the record that check_record expects (Icarus: no queue in a task)
  always @(posedge CLK) begin
    #(SETTLE + 2);
    rec.push_back({CAL_EN, CAL_FIRST, CAL_DONE, TRIM});
  end

  // The record from the last restart must be: held first step (up to three),
  // 14 periods, then done. Called once CAL_DONE has risen.
  // after_wake: the record starts at a wake. With a clock that rests high in
  // PD the first CLK event after a wake is a fall, which releases the search,
  // and the first settling period (checked at the wake itself) has no rise in
  // the record: the record may then start at the second settling period.
  task automatic check_record(input int o2, input string name, input bit after_wake = 1'b0);
    int code, n, ok, held, skip;
    logic [2:0] first;
    logic [5:0] trial;
    logic [8:0] r;
    code = expected_code(o2);
    want.delete();
    want.push_back({1'b1, 1'b1, 1'b0, 6'b100000});
    want.push_back({1'b1, 1'b0, 1'b0, 6'b100000});
    for (int i = 0; i < 6; i++) begin
      trial = (6'(code) & (6'b111111 << (6 - i))) | (6'b1 << (5 - i));
      want.push_back({1'b1, 1'b1, 1'b0, trial});
      want.push_back({1'b1, 1'b0, 1'b0, trial});
    end
    want.push_back({1'b0, 1'b0, 1'b1, 6'(code)});
    // Cut the record after its first done sample; what follows must equal it.
    n = 0;
    ok = 0;
    while (!ok && n < rec.size()) begin
      r = rec[n];
      if (r[6]) ok = 1;
      else n++;
    end
    for (int i = n + 1; ok && i < rec.size(); i++) ok = (rec[i] == rec[n]);
    n = n + 1;
    skip = 0;
    if (after_wake && CLK_IN_PD && rec.size() > 0) begin
      r = rec[0];
      if (r == want[1]) skip = 1;
    end
    ok = ok && (n >= want.size() - skip);
    held = n - (want.size() - skip);
    r = want[0];
    first = r[8:6];
    for (int i = 0; ok && i < held; i++) begin
      r = rec[i];
      ok = after_wake ? (r[8:6] == first) : (r == want[0]);
    end
    for (int i = 0; ok && i < want.size() - skip; i++) ok = (rec[held + i] == want[skip + i]);
    if (!ok) begin
      $display("  %s record (en first done trim), %0d periods:", name, rec.size());
      for (int i = 0; i < rec.size(); i++) begin
        r = rec[i];
        $display("    %0d: %b %b %b %b", i, r[8], r[7], r[6], r[5:0]);
      end
    end
    check(ok, {name, ": period-by-period sequence"});
    check(held <= 3, $sformatf("%s: %0d periods held before the search (<= 3)", name, held));
  endtask

  // Wait for CAL_DONE to rise, at most limit_ns; returns the time waited.
  task automatic wait_done(input int limit_ns, output realtime waited, output bit seen);
    realtime t0;
    t0 = $realtime;
    seen = 1'b0;
    fork
      begin wait (CAL_DONE === 1'b1); seen = 1'b1; end
      #(limit_ns);
    join_any
    disable fork;
    waited = $realtime - t0;
    // a netlist's TRIM may settle a gate delay after CAL_DONE
    if (seen) #(SETTLE);
  endtask

  // A CAL_START rising edge at a random point of the period.
  task automatic start_edge();
    #($urandom(seed) % PERIOD);
    CAL_START = 1'b1;
    if (!started) fork #(SETTLE) started = 1'b1; join_none
    rec.delete();
  endtask

  // A whole search: pulse, wait, check code, time and record.
  task automatic search(input int o2, input int pulse_ns, input string name);
    realtime waited;
    bit seen;
    off2 = o2;
    start_edge();
    #(SETTLE + 1);
    check(CAL_DONE === 1'b0 && TRIM === 6'b100000 && CAL_EN === 1'b1,
          {name, ": the edge resets at once (trim 100000, CAL_DONE 0)"});
    fork
      begin #(pulse_ns - SETTLE - 1); CAL_START = 1'b0; end
      begin wait_done(6000, waited, seen); end
    join_any
    if (!seen) wait_done(6000, waited, seen);
    wait (CAL_START === 1'b0);
    check(seen, {name, ": CAL_DONE rose"});
    waited = waited + SETTLE + 1;
    check(waited <= 4500, $sformatf("%s: CAL_DONE %0.0f ns after the edge (<= 4500)", name, waited));
    check(TRIM === 6'(expected_code(o2)), $sformatf("%s: code %0d, expected %0d", name, TRIM, expected_code(o2)));
    #(2 * PERIOD);
    check_record(o2, name);
    $display("  %s: off2 %0d, code %0d, CAL_DONE after %0.0f ns", name, o2, TRIM, waited);
  endtask

  int offsets[$] = '{-200, -64, -62, -61, -60, -33, -1, 0, 1, 2, 37, 61, 62, 63, 64, 200};
  int reference;
  realtime waited;
  bit seen;
  string name;

  initial begin
    // Power-up: report what Icarus shows before any CAL_START (anything is allowed).
    #1000;
    $display("  power-up, no CAL_START: CAL_EN %b CAL_FIRST %b TRIM %b CAL_DONE %b",
             CAL_EN, CAL_FIRST, TRIM, CAL_DONE);

    // 1. The search finds the code over the range, ends included.
    for (int i = 0; i < 6; i++) offsets.push_back(int'($urandom(seed) % 261) - 130);
    foreach (offsets[i]) search(offsets[i], PERIOD, $sformatf("offset %0d", offsets[i]));

    // 2. CAL_START held high until CAL_DONE rises.
    off2 = 23;
    start_edge();
    #(SETTLE + 1);
    wait_done(6000, waited, seen);
    waited = waited + SETTLE + 1;
    check(seen && waited <= 4500, $sformatf("held start: CAL_DONE after %0.0f ns (<= 4500)", waited));
    #(3 * PERIOD);
    CAL_START = 1'b0;
    check(TRIM === 6'(expected_code(23)), "held start: code");
    check_record(23, "held start");

    // 3. An 8 us pulse: CAL_DONE within 4.5 us of the rising edge, no restart at its fall.
    search(-17, 8000, "8 us pulse");
    rec.delete();
    #(6 * PERIOD);
    check(CAL_DONE === 1'b1 && CAL_EN === 1'b0 && TRIM === 6'(expected_code(-17)),
          "8 us pulse: nothing restarts after the falling edge");

    // 4. PD in the middle of a search, at several points: restart from the first
    //    step after wake, CAL_DONE only after a full search, same code.
    reference = expected_code(45);
    for (int stop = 0; stop <= 13; stop += (stop < 12 ? 3 : 1)) begin
      name = $sformatf("PD after %0d periods", stop);
      off2 = 45;
      start_edge();
      #(PERIOD - 50);
      CAL_START = 1'b0;
      repeat (stop) @(posedge CLK);
      #($urandom(seed) % PERIOD);
      if (CAL_DONE !== 1'b1) begin
        PD = 1'b1;
        repeat (8) begin
          #(PERIOD);
          check(CAL_DONE === 1'b0, {name, ": CAL_DONE stays 0 in PD"});
        end
        check(CLK === CLK_IN_PD, {name, ": CLK stopped in PD"});
        check(CAL_EN === 1'b1 && CAL_FIRST === 1'b1,
              {name, ": no second period (no strobe) in PD"});
        #($urandom(seed) % PERIOD);
        PD = 1'b0;
        rec.delete();
        wait_done(6000, waited, seen);
        check(seen && waited >= MIN_AFTER_WAKE,
              $sformatf("%s: CAL_DONE %0.0f ns after wake (>= %0d)", name, waited, MIN_AFTER_WAKE));
        check(TRIM === 6'(reference), $sformatf("%s: code %0d, undisturbed %0d", name, TRIM, reference));
        #(2 * PERIOD);
        check_record(45, name, 1'b1);
      end else begin
        check(0, {name, ": the search ended before PD"});
      end
    end

    // 5. PD released just before and just after each phase edge (the gates reopen).
    for (int point = 0; point < 6; point++) begin
      name = $sformatf("wake %s %s", point % 2 ? "just after" : "just before",
                       point < 2 ? "a PH1 rise" : point < 4 ? "a PH2 rise" : "a PH2 fall");
      off2 = -9;
      start_edge();
      #(PERIOD);
      CAL_START = 1'b0;
      repeat (5) @(posedge CLK);
      PD = 1'b1;
      #(3 * PERIOD);
      if (point < 2) @(posedge PH1);
      else if (point < 4) @(posedge PH2);
      else @(negedge PH2);
      #(point % 2 ? 1 : PERIOD - 1);
      PD = 1'b0;
      rec.delete();
      wait_done(6000, waited, seen);
      check(seen && waited >= MIN_AFTER_WAKE && TRIM === 6'(expected_code(-9)),
            $sformatf("%s: code %0d after %0.0f ns", name, TRIM, waited));
      #(2 * PERIOD);
      check_record(-9, name, 1'b1);
    end

    // 6. A finished search keeps TRIM and CAL_DONE through PD, and after wake.
    search(30, PERIOD, "before PD");
    PD = 1'b1;
    repeat (12) begin
      #(PERIOD);
      check(CAL_DONE === 1'b1 && CAL_EN === 1'b0 && TRIM === 6'(expected_code(30)),
            "finished search: TRIM and CAL_DONE kept in PD");
    end
    PD = 1'b0;
    repeat (8) begin
      #(PERIOD);
      check(CAL_DONE === 1'b1 && CAL_EN === 1'b0 && TRIM === 6'(expected_code(30)),
            "finished search: TRIM and CAL_DONE kept after wake");
    end

    // 7. CAL_START inside PD, after a finished search: the search runs after wake.
    off2 = -41;
    PD = 1'b1;
    #(3 * PERIOD + 31);
    CAL_START = 1'b1;
    rec.delete();
    #(PERIOD + 17);
    CAL_START = 1'b0;
    check(CAL_DONE === 1'b0 && TRIM === 6'b100000, "CAL_START in PD: reset at once");
    #(4 * PERIOD);
    check(CAL_DONE === 1'b0 && TRIM === 6'b100000, "CAL_START in PD: still reset at wake");
    PD = 1'b0;
    rec.delete();
    wait_done(6000, waited, seen);
    check(seen && TRIM === 6'(expected_code(-41)),
          $sformatf("CAL_START in PD: code %0d after wake, expected %0d", TRIM, expected_code(-41)));
    #(2 * PERIOD);
    check_record(-41, "CAL_START in PD", 1'b1);

    // 8. CAL_START inside PD that interrupts a search.
    off2 = 12;
    start_edge();
    #(PERIOD);
    CAL_START = 1'b0;
    repeat (7) @(posedge CLK);
    PD = 1'b1;
    #(2 * PERIOD);
    off2 = 52;
    CAL_START = 1'b1;
    #(PERIOD);
    CAL_START = 1'b0;
    #(2 * PERIOD);
    PD = 1'b0;
    rec.delete();
    wait_done(6000, waited, seen);
    check(seen && TRIM === 6'(expected_code(52)), "CAL_START in PD during a search: code after wake");
    #(2 * PERIOD);
    check_record(52, "CAL_START in PD during a search", 1'b1);

    // 9. A second CAL_START during a running search restarts it.
    off2 = -25;
    start_edge();
    #(PERIOD);
    CAL_START = 1'b0;
    repeat (6) @(posedge CLK);
    off2 = 19;
    start_edge();
    #(PERIOD);
    CAL_START = 1'b0;
    wait_done(6000, waited, seen);
    check(seen && TRIM === 6'(expected_code(19)), "restart during a search: code");
    #(2 * PERIOD);
    check_record(19, "restart during a search");

    // 10. The thermal rate: RATE up outside a search, then down and up inside
    //     frames at random periods and phases.
    #(10 * PERIOD + $urandom(seed) % PERIOD);
    rate_to(1'b1);
    #(20 * PERIOD);
    for (int i = 0; i < 4; i++) begin
      #(($urandom(seed) % 8) * PERIOD + $urandom(seed) % PERIOD);
      rate_to(1'b0);
      #(($urandom(seed) % 3 + 1) * PERIOD + $urandom(seed) % PERIOD);
      rate_to(1'b1);
      #(($urandom(seed) % 12 + 9) * PERIOD);
    end

    // 11. CAL_START inside a frame, RATE changed inside the search (down, then
    //     up): each a whole search, the frame afresh after it.
    for (int v = 0; v < 2; v++) begin
      name = $sformatf("CAL_START in a frame, RATE to %0d in the search", v);
      off2 = 27 - 40 * v;
      #(($urandom(seed) % 8) * PERIOD);
      start_edge();
      #(PERIOD);
      CAL_START = 1'b0;
      #(($urandom(seed) % 10) * PERIOD + $urandom(seed) % PERIOD);
      rate_to(v[0]);
      wait_done(6000, waited, seen);
      check(seen && TRIM === 6'(expected_code(off2)), $sformatf("%s: code %0d", name, TRIM));
      #(2 * PERIOD);
      check_record(off2, name);
      #(20 * PERIOD);
    end

    // 12. PD inside a frame, released at four phases; RATE changed in PD, both
    //     ways; PD two periods after a change (in the blank).
    for (int ph = 0; ph < 4; ph++) begin
      #(($urandom(seed) % 8) * PERIOD + $urandom(seed) % PERIOD);
      PD = 1'b1;
      #(3 * PERIOD);
      @(posedge PH1);
      #(ph == 0 ? PERIOD - 3 : ph == 1 ? 60 : ph == 2 ? 126 : 190);
      PD = 1'b0;
      #(20 * PERIOD);
      check(CAL_DONE === 1'b1 && TRIM === 6'(expected_code(off2)),
            $sformatf("PD in a frame, release %0d: TRIM and CAL_DONE kept", ph));
    end
    for (int v = 0; v < 2; v++) begin
      #($urandom(seed) % PERIOD);
      PD = 1'b1;
      #(2 * PERIOD + $urandom(seed) % PERIOD);
      rate_to(v[0]);
      #(2 * PERIOD + $urandom(seed) % PERIOD);
      PD = 1'b0;
      #(20 * PERIOD);
    end
    rate_to(1'b0);
    #(2 * PERIOD);
    PD = 1'b1;
    #(4 * PERIOD + $urandom(seed) % PERIOD);
    PD = 1'b0;
    #(20 * PERIOD);
    check(rules.known, "the thermal rate's rules were checked");
    $display("rate_checks_failed = %0d", rate_fails);

    check(unknowns == 0, $sformatf("%0d unknown output events after the first CAL_START", unknowns));
    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failed);
    $display("checks: %0d passed, %0d failed", passed, failed);
    $display("RESULT: %s", failed == 0 ? "PASS" : "FAIL");
    $finish;
  end

  // Watchdog, in simulated time.
  initial begin
    #3ms;
    $display("FAIL: watchdog at %0d ns", $time);
    $display("failures = %0d", failed + 1);
    $display("checks: %0d passed, %0d failed", passed, failed + 1);
    $display("RESULT: FAIL");
    $finish;
  end
endmodule
