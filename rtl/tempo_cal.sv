// tempo_cal: offset calibration search, trim register and thermal-rate frame of tempo-hold
module tempo_cal (
    input  logic       CLK,        // logic clock: falls at each PH2 rise, rises at its fall; high in PD
    input  logic       CAL_START,  // rising edge: restart the search
    input  logic       PD,         // 1 = power-down
    input  logic       COMP,       // comparator latch: 1 = trimmed offset > 0
    input  logic       RATE,       // 1 = thermal rate (a frame of eight periods); asynchronous
    output logic       CAL_EN,     // 1 while the search runs
    output logic       CAL_FIRST,  // 1 in the first period of each pair
    output logic [5:0] TRIM,       // offset binary, 100000 = zero trim
    output logic       CAL_DONE,   // 1 when the search has ended
    output logic       SKIP,       // 1: no track at the next PH1, flip switches held closed
    output logic       THR,        // 1: the OTA at its thermal bias
    output logic       VEN         // 1: the held output may be valid (the clock block forms VALID)
);
  // Periods of VEN low after a change of rate or the end of a search, for the
  // trim's gate line and the bias to return; 2 to 7, so that the blank ends
  // inside the first frame.
  localparam int NS = 6;
  if (NS < 2 || NS > 7) begin : ns_range
    $error("tempo_cal: NS must lie in 2..7");
  end

  // req_n and run_n are clears of some registers and data of others.
  /* verilator lint_off SYNCASYNCNET */
  logic       req_n;   // 0: a CAL_START edge waits
  logic       run_n;   // 0: the search is held at its first step
  /* verilator lint_on SYNCASYNCNET */
  logic       ack_n;   // 0: a pending request is taken
  logic       ph;      // search: 1 in the second period of a pair; after it, 1 = a short blank
  logic       done;
  logic [2:0] k;       // search: pair (7 settling, b+1 decides TRIM[b]); after it, -period mod 8
  logic [5:0] dec;     // this CLK rise ends the decision of TRIM[b]
  logic       r1, rq;  // RATE at the last CLK fall, and as taken at the last CLK rise
  logic       b;       // 1: VEN held low (a blank, a search, or PD's wait)
  logic       vr;      // with b = 0, 1: a period that may be valid; b = 1, vr = 0: PD's wait
  logic       hf;      // vr & ~b as at the last CLK fall: the hold is valid
  logic       skip_f;  // SKIP as set at the last CLK fall
  logic       wait_pd; // PD's wait: no CLK rise yet since PD

  assign CAL_DONE  = done;
  assign CAL_EN    = ~done;
  assign CAL_FIRST = ~((ph & run_n) | done);
  assign SKIP      = skip_f & done;
  assign THR       = rq & done;
  assign VEN       = vr & hf & ~b & done;
  assign wait_pd   = b & ~vr;

  // CAL_START's edge store, acting with CLK stopped.
  always_ff @(posedge CAL_START or negedge ack_n)
    if (!ack_n) req_n <= 1'b1;
    else        req_n <= 1'b0;

  // Hold and release on CLK falls, half a period from the rises. A search
  // that PD stopped restarts: held at the first fall after PD, released at
  // the next.
  always_ff @(negedge CLK or negedge req_n)
    if (!req_n) run_n <= 1'b0;
    else        run_n <= ~(wait_pd & ~done);

  // PD presets the acknowledge, so that no power-up state of it keeps a
  // CAL_START edge in PD from the edge store.
  always_ff @(negedge CLK or posedge PD)
    if (PD) ack_n <= 1'b1;
    else    ack_n <= run_n | req_n;

  // After the search, a frame or blank (re)starts at the CLK rise that takes
  // a change of rate or is the first after PD; the search's last rise starts
  // one too (k reaches 0).
  logic fin, chg, wake, bl_end;
  logic [2:0] k_dn;
  assign k_dn   = k - 3'd1;
  assign fin    = ~done & ph & (k == 3'd1);
  assign chg    = done & (r1 != rq);
  assign wake   = done & wait_pd;
  assign bl_end = b & vr & (k_dn == (ph ? 3'd6 : 3'(8 - NS)));

  // Pair phase in the search; after it, the blank's length (1: two periods,
  // after a PD that came while the hold was valid). PD ends a second period
  // at once.
  always_ff @(posedge CLK or posedge PD)
    if (PD)        ph <= 1'b0;
    else if (done) ph <= ~chg & (wake ? hf : ph);
    else           ph <= ~ph & run_n;

  always_ff @(posedge CLK or negedge run_n)
    if (!run_n)   done <= 1'b0;
    else if (fin) done <= 1'b1;

  always_comb
    for (int i = 0; i < 6; i++) dec[i] = ph && !done && (k == 3'(i + 1));

  // The search is held over at least one CLK rise before its release (two
  // CLK falls after a CAL_START or a PD), which loads k; TRIM, visible, is
  // reset at once.
  always_ff @(posedge CLK)
    if (!run_n)              k <= 3'd7;
    else if (chg | wake)     k <= 3'd0;
    else if (done | ph)      k <= k_dn;

  // bit i stays 1 only if COMP = 1; bit i-1 becomes the trial bit
  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) TRIM <= 6'b100000;
    else        TRIM <= (TRIM | {1'b0, dec[5:1]}) & ~(dec & {6{~COMP}});

  // RATE: first stage at the CLK fall, half a period to resolve.
  always_ff @(negedge CLK) r1 <= RATE;
  always_ff @(posedge CLK) rq <= r1;

  // Blank and valid period: the end of a search, a change of rate and the
  // wait after PD start a blank (NS periods; two after a PD that came while
  // the hold was valid); at RATE = 1 period 0 of each frame is not valid.
  logic b_nx;
  assign b_nx = ~done | chg | wake | (b & ~bl_end);
  always_ff @(posedge CLK or posedge PD)
    if (PD) begin
      b  <= 1'b1;
      vr <= 1'b0;
    end else begin
      b  <= b_nx;
      vr <= b_nx | ~rq | (k != 3'd1);
    end

  // SKIP from the fall of period 0 to the fall of period 7 of each frame.
  always_ff @(negedge CLK or posedge PD)
    if (PD) skip_f <= 1'b0;
    else    skip_f <= rq & done & ~wait_pd & (k != 3'd1);

  // hf is kept through PD's wait: whether the last hold before PD was valid.
  always_ff @(negedge CLK) hf <= wait_pd ? hf : vr & ~b;
endmodule

// d_cosim top: one input and one output vector (vlnggen reorders ports)
// in_bits  = {CLK, CAL_START, PD, COMP, RATE}
// out_bits = {CAL_EN, CAL_FIRST, TRIM[5:0], CAL_DONE, SKIP, THR, VEN}
module tempo_cal_cosim (
    input  logic [4:0]  in_bits,
    output logic [11:0] out_bits
);
  logic       cal_en, cal_first, cal_done, skip, thr, ven;
  logic [5:0] trim;
  tempo_cal dut (
      .CLK(in_bits[4]), .CAL_START(in_bits[3]), .PD(in_bits[2]), .COMP(in_bits[1]),
      .RATE(in_bits[0]), .CAL_EN(cal_en), .CAL_FIRST(cal_first), .TRIM(trim),
      .CAL_DONE(cal_done), .SKIP(skip), .THR(thr), .VEN(ven)
  );
  // Power-up: the edge stores idle and the search ended on code 000000 (as
  // CAL_DONE = 1 until a CAL_START), VEN in a blank.
  initial begin
    dut.req_n  = 1'b1;
    dut.run_n  = 1'b1;
    dut.ack_n  = 1'b1;
    dut.done   = 1'b1;
    dut.b      = 1'b1;
    dut.vr     = 1'b1;
  end
  assign out_bits = {cal_en, cal_first, trim, cal_done, skip, thr, ven};
endmodule
