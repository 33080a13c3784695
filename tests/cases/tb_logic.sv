// tb_logic: self-checking bench of tempo_cal inside the real-number model
`timescale 1ns / 1ps
// The search (17 offsets over and past the trim's reach): CAL_START once,
// held high, twice; PD inside it at seven points; CAL_START in PD. The
// thermal rate: RATE up and down outside a search, inside a frame, inside a
// search (both ways) and in PD (both ways); CAL_START inside a frame; PD
// inside a frame and inside a blank, released at four phases; a search at
// RATE = 1 that PD stops. Throughout, SKIP, THR (inside the model) and VALID
// of every instance against tests/cases/rate_rules.sv, read after each logic
// clock edge and in PD.
module tb_logic;
  localparam int PERIOD = 250;
  localparam int N = 17;
  localparam int LIMIT_NS = 10000;          // CAL_DONE within 10 us of CAL_START
  localparam int STROBES = 7;               // settling pair and six decisions

  // Raw offsets in mV: over the trim's reach (-32 to +31 steps) and past its ends
  function automatic real vos_of(input int i);
    case (i)
      0: return -14.0;   1: return -9.75;  2: return -9.6;   3: return -9.45;
      4: return -6.07;   5: return -2.5;   6: return -0.31;  7: return -0.14;
      8: return 0.0;     9: return 0.16;   10: return 0.44;  11: return 3.03;
      12: return 6.9;    13: return 9.14;  14: return 9.3;   15: return 9.45;
      default: return 14.0;
    endcase
  endfunction

  // Bench clock: PH1 0-122 ns, PH1E 0-121 ns, PH2 124-248 ns
  logic PH1 = 1'b0, PH1E = 1'b0, PH2 = 1'b0, PD = 1'b0, CAL_START = 1'b0, RATE = 1'b0;
  initial begin
    #7;
    forever begin
      PH1 = 1'b1; PH1E = 1'b1; #121;
      PH1E = 1'b0; #1;
      PH1 = 1'b0; #2;
      PH2 = 1'b1; #124;
      PH2 = 1'b0; #2;
    end
  end

  real        INP = 0.9, INN = 0.9;
  logic [N-1:0] done, skip, thr, ven, valid;
  logic [5:0]   trim[N];
  int           strobes[N];
  real          step;

  for (genvar i = 0; i < N; i++) begin : g
    real outp, outn;
    logic cd, vd;
    logic [5:0] tr;
    tempo_hold_model #(.VOS_MV(vos_of(i))) u (
        .INP(INP), .INN(INN), .PH1(PH1), .PH1E(PH1E), .PH2(PH2), .PD(PD), .CAL_START(CAL_START),
        .RATE(RATE), .OUTP(outp), .OUTN(outn), .CAL_DONE(cd), .TRIM(tr), .VALID(vd));
    assign done[i] = cd;
    assign trim[i] = tr;
    assign skip[i] = u.skip;
    assign thr[i] = u.thr;
    assign ven[i] = u.ven;
    assign valid[i] = vd;
    always @(posedge u.strobe) strobes[i]++;
  end
  initial step = g[0].u.TRIM_STEP_MV;

  `include "check_tally.svh"

  // The thermal rate's rules, on instance 0's logic clock and CAL_DONE; every
  // instance must match them (all searches last alike).
  localparam int NS = 6;
  logic armed = 1'b0;
  wire lclk = g[0].u.lclk;
  rate_rules #(.NS(NS)) rules (.CLK(lclk), .PD(PD), .RATE(RATE), .CAL_DONE(done[0]), .ARM(armed));
  initial #1 check(g[0].u.u_cal.NS == NS, $sformatf("tempo_cal's NS %0d, the rules' %0d", g[0].u.u_cal.NS, NS));

  // SKIP and THR after each edge; VALID once its rise (VALID_DELAY_NS, 40 ns)
  // is over: during a hold VALID follows VEN, between holds VEN & SKIP (the
  // flip switches are held by SKIP only).
  int rate_fails = 0;
  task automatic rate_check(input string when, input bit with_valid);
    logic [N-1:0] e_valid;
    bit ok;
    if (!rules.known || done !== {N{done[0]}}) return;
    e_valid = {N{rules.e_ven & (lclk ? rules.e_skip : 1'b1)}};
    ok = skip === {N{rules.e_skip}} && thr === {N{rules.e_thr}} && ven === {N{rules.e_ven}}
         && (!with_valid || valid === e_valid);
    if (!ok && rate_fails < 20)
      $display("  %s: period %0d (%0d since start, valid from %0d), rq %b, done %b, PD %b: SKIP %b THR %b VEN %b VALID %b, expected %b %b %b %b",
               when, rules.p, rules.n, rules.t, rules.rq, done[0], PD, skip[0], thr[0], ven[0], valid[0],
               rules.e_skip, rules.e_thr, rules.e_ven, e_valid[0]);
    if (!ok) rate_fails++;
    check(ok, $sformatf("SKIP, THR, VEN, VALID by the thermal rate's rules (%s)", when));
  endtask
  always @(lclk) begin
    #15 rate_check(lclk ? "rise + 15 ns" : "fall + 15 ns", 1'b0);
    #45 rate_check(lclk ? "rise + 60 ns" : "fall + 60 ns", 1'b1);
    #50 rate_check(lclk ? "rise + 110 ns" : "fall + 110 ns", 1'b1);
  end
  always #50 if (PD) rate_check("in PD", 1'b1);

  // RATE changes away from the logic clock's falls (the PH2 rises, 131 ns
  // into the bench's period), where its first stage takes it.
  task automatic rate_to(input logic v);
    real ph;
    ph = ($realtime - 7.0) - 250.0 * $floor(($realtime - 7.0) / 250.0);
    if (ph > 115.0 && ph < 135.0) #(140.0 - ph);
    RATE = v;
  endtask

  // The code nearest to the offset, within the trim's range
  function automatic int ideal(input int i);
    int c;
    c = $rtoi((vos_of(i) / step) + 32.5 + 1000.0) - 1000;
    if (c < 0) c = 0;
    if (c > 63) c = 63;
    return c;
  endfunction

  task automatic zero_strobes();
    for (int i = 0; i < N; i++) strobes[i] = 0;
  endtask

  // Wait for every CAL_DONE, at most limit_ns; the time of each rise is kept
  realtime t_done[N];
  task automatic wait_all(input int limit_ns);
    realtime t0;
    bit all;
    t0 = $realtime;
    for (int i = 0; i < N; i++) t_done[i] = -1;
    all = 1'b0;
    while (!all && $realtime - t0 <= limit_ns) begin
      #1;
      all = 1'b1;
      for (int i = 0; i < N; i++) begin
        if (done[i] === 1'b1 && t_done[i] < 0) t_done[i] = $realtime;
        if (t_done[i] < 0) all = 1'b0;
      end
    end
  endtask

  // Each instance after a search: CAL_DONE in time, a whole search, its code
  task automatic check_search(input string name, input realtime t_from, input int min_ns);
    int c, e;
    for (int i = 0; i < N; i++) begin
      c = int'(trim[i]);
      e = c - ideal(i);
      check(t_done[i] >= 0 && t_done[i] - t_from <= LIMIT_NS,
            $sformatf("%s, %0.2f mV: CAL_DONE %0.0f ns after the start (<= %0d)",
                      name, vos_of(i), t_done[i] - t_from, LIMIT_NS));
      check(t_done[i] - t_from >= min_ns,
            $sformatf("%s, %0.2f mV: CAL_DONE %0.0f ns after the start (>= %0d)",
                      name, vos_of(i), t_done[i] - t_from, min_ns));
      check(strobes[i] == STROBES,
            $sformatf("%s, %0.2f mV: %0d strobes before CAL_DONE (a whole search: %0d)",
                      name, vos_of(i), strobes[i], STROBES));
      check(e >= -1 && e <= 1,
            $sformatf("%s, %0.2f mV: code %0d, ideal %0d", name, vos_of(i), c, ideal(i)));
    end
  endtask

  logic [5:0] kept[N];
  task automatic check_kept(input string name);
    for (int i = 0; i < N; i++)
      check(done[i] === 1'b1 && trim[i] === kept[i],
            $sformatf("%s, %0.2f mV: CAL_DONE %b, code %b (kept: 1, %b)",
                      name, vos_of(i), done[i], trim[i], kept[i]));
  endtask

  int unsigned seed = 32'd20261225;
  realtime t_edge, t_wake;
  string name;

  initial begin
    #(2 * PERIOD);

    // 1. One search from power-up, CAL_START one period long, at a random phase
    #($urandom(seed) % PERIOD);
    zero_strobes();
    CAL_START = 1'b1;
    armed = 1'b1;
    t_edge = $realtime;
    #(PERIOD);
    CAL_START = 1'b0;
    wait_all(LIMIT_NS + PERIOD);
    check_search("first search", t_edge, 14 * PERIOD);
    #(3 * PERIOD);

    // 2. CAL_START held high for 8 us: the search runs; its fall restarts nothing
    #($urandom(seed) % PERIOD);
    zero_strobes();
    CAL_START = 1'b1;
    t_edge = $realtime;
    wait_all(LIMIT_NS);
    check_search("CAL_START held high", t_edge, 14 * PERIOD);
    if ($realtime - t_edge < 8000) #(8000 - ($realtime - t_edge));
    for (int i = 0; i < N; i++) kept[i] = trim[i];
    CAL_START = 1'b0;
    #(20 * PERIOD);
    check_kept("after the held CAL_START falls");

    // 3. A second CAL_START during a search restarts it
    #($urandom(seed) % PERIOD);
    CAL_START = 1'b1;
    #(PERIOD);
    CAL_START = 1'b0;
    #(6 * PERIOD);
    zero_strobes();
    CAL_START = 1'b1;
    t_edge = $realtime;
    #(PERIOD);
    CAL_START = 1'b0;
    wait_all(LIMIT_NS);
    check_search("second CAL_START", t_edge, 14 * PERIOD);

    // 4. PD during a search, after several numbers of periods: no strobe in
    //    PD, a whole search after the wake
    for (int stop = 1; stop <= 13; stop += 2) begin
      name = $sformatf("PD %0d periods after CAL_START", stop);
      #($urandom(seed) % PERIOD);
      CAL_START = 1'b1;
      #(PERIOD);
      CAL_START = 1'b0;
      #(stop * PERIOD - PERIOD + $urandom(seed) % PERIOD);
      if (done !== '0) begin
        check(0, {name, ": a search ended before PD"});
      end else begin
        PD = 1'b1;
        zero_strobes();
        #(8 * PERIOD + $urandom(seed) % PERIOD);
        check(done === '0, {name, ": CAL_DONE low in PD"});
        for (int i = 0; i < N; i++)
          check(strobes[i] == 0, $sformatf("%s, %0.2f mV: %0d strobes in PD", name, vos_of(i), strobes[i]));
        PD = 1'b0;
        t_wake = $realtime;
        wait_all(LIMIT_NS);
        check_search(name, t_wake, 13 * PERIOD);
      end
    end

    // 5. A finished search keeps TRIM and CAL_DONE through PD and after it
    for (int i = 0; i < N; i++) kept[i] = trim[i];
    #($urandom(seed) % PERIOD);
    PD = 1'b1;
    #(12 * PERIOD);
    check_kept("finished search in PD");
    PD = 1'b0;
    #(12 * PERIOD);
    check_kept("finished search after the wake");

    // 6. CAL_START inside PD: reset at once, the search after the wake
    PD = 1'b1;
    #(4 * PERIOD + $urandom(seed) % PERIOD);
    CAL_START = 1'b1;
    #5;
    for (int i = 0; i < N; i++)
      check(done[i] === 1'b0 && trim[i] === 6'b100000,
            $sformatf("CAL_START in PD, %0.2f mV: CAL_DONE %b, code %b at once (0, 100000)",
                      vos_of(i), done[i], trim[i]));
    #(PERIOD);
    CAL_START = 1'b0;
    zero_strobes();
    #(4 * PERIOD + $urandom(seed) % PERIOD);
    check(done === '0, "CAL_START in PD: CAL_DONE low until the wake");
    PD = 1'b0;
    t_wake = $realtime;
    wait_all(LIMIT_NS);
    check_search("CAL_START in PD", t_wake, 13 * PERIOD);

    // 7. CAL_START inside a PD that stopped a search
    CAL_START = 1'b1;
    #(PERIOD);
    CAL_START = 1'b0;
    #(7 * PERIOD + $urandom(seed) % PERIOD);
    PD = 1'b1;
    #(3 * PERIOD);
    CAL_START = 1'b1;
    #(PERIOD);
    CAL_START = 1'b0;
    zero_strobes();
    #(3 * PERIOD);
    PD = 1'b0;
    t_wake = $realtime;
    wait_all(LIMIT_NS);
    check_search("CAL_START in a PD that stopped a search", t_wake, 13 * PERIOD);

    // 8. The thermal rate. RATE up outside a search: frames, three of them.
    #(20 * PERIOD);
    #($urandom(seed) % PERIOD);
    rate_to(1'b1);
    #(26 * PERIOD);

    // 9. RATE down and up again inside frames, at random periods and phases.
    for (int i = 0; i < 4; i++) begin
      #(($urandom(seed) % 8) * PERIOD + $urandom(seed) % PERIOD);
      rate_to(1'b0);
      #(($urandom(seed) % 3 + 1) * PERIOD + $urandom(seed) % PERIOD);
      rate_to(1'b1);
      #(($urandom(seed) % 12 + 9) * PERIOD);
    end

    // 10. CAL_START inside a frame; RATE down inside that search, up inside the
    //     next; each a whole search at 4 MS/s, the frame afresh after it.
    for (int v = 0; v < 2; v++) begin
      name = $sformatf("CAL_START in a frame, RATE %0d -> %0d in the search", 1 - v, v);
      #(($urandom(seed) % 8) * PERIOD + $urandom(seed) % PERIOD);
      zero_strobes();
      CAL_START = 1'b1;
      t_edge = $realtime;
      #(PERIOD);
      CAL_START = 1'b0;
      #(($urandom(seed) % 10) * PERIOD + $urandom(seed) % PERIOD);
      rate_to(v[0]);
      wait_all(LIMIT_NS);
      check_search(name, t_edge, 14 * PERIOD);
      #(20 * PERIOD);
    end

    // 11. PD inside a frame (RATE = 1), released at four phases: before the
    //     PH1 rise, inside PH1, just after the PH2 rise, inside PH2.
    for (int ph = 0; ph < 4; ph++) begin
      for (int i = 0; i < N; i++) kept[i] = trim[i];
      #(($urandom(seed) % 8) * PERIOD + $urandom(seed) % PERIOD);
      PD = 1'b1;
      #(3 * PERIOD);
      @(posedge PH1);
      #(ph == 0 ? PERIOD - 3 : ph == 1 ? 60 : ph == 2 ? 126 : 190);
      PD = 1'b0;
      #(20 * PERIOD);
      check_kept($sformatf("PD in a frame, release %0d", ph));
    end

    // 12. RATE changed in PD, both ways; then PD two periods after a change
    //     (in the blank); then a search at RATE = 1 that PD stops.
    for (int v = 0; v < 2; v++) begin
      #($urandom(seed) % PERIOD);
      PD = 1'b1;
      #(2 * PERIOD + $urandom(seed) % PERIOD);
      rate_to(v[0]);
      #(2 * PERIOD + $urandom(seed) % PERIOD);
      PD = 1'b0;
      #(20 * PERIOD);
    end
    #($urandom(seed) % PERIOD);
    rate_to(1'b0);
    #(2 * PERIOD);
    PD = 1'b1;
    #(4 * PERIOD + $urandom(seed) % PERIOD);
    PD = 1'b0;
    #(20 * PERIOD);
    rate_to(1'b1);
    #(12 * PERIOD);
    name = "PD in a search at RATE = 1";
    CAL_START = 1'b1;
    #(PERIOD);
    CAL_START = 1'b0;
    #(5 * PERIOD + $urandom(seed) % PERIOD);
    PD = 1'b1;
    zero_strobes();
    #(6 * PERIOD + $urandom(seed) % PERIOD);
    PD = 1'b0;
    t_wake = $realtime;
    wait_all(LIMIT_NS);
    check_search(name, t_wake, 13 * PERIOD);
    #(20 * PERIOD);

    check(rules.known, "the thermal rate's rules were checked");
    $display("rate_checks_failed = %0d", rate_fails);
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $finish;
  end

  // Watchdog, in simulated time
  initial begin
    #2ms;
    $display("FAIL: watchdog at %0.0f ns", $realtime);
    $display("failures = %0d", failed + 1);
    $finish;
  end
endmodule
