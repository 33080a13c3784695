// tempo_cal: offset calibration search and trim register of tempo-hold
module tempo_cal (
    input  logic       CLK,        // logic clock, stopped in PD
    input  logic       CAL_START,  // rising edge: restart the search
    input  logic       PD,         // 1 = power-down
    input  logic       COMP,       // comparator latch: 1 = trimmed offset > 0
    output logic       CAL_EN,     // 1 while the search runs
    output logic       CAL_FIRST,  // 1 in the first period of each pair
    output logic [5:0] TRIM,       // offset binary, 100000 = zero trim
    output logic       CAL_DONE    // 1 when the search has ended
);
  // req_n, intr_n and run_n are clears of some registers and data of others.
  /* verilator lint_off SYNCASYNCNET */
  logic       req_n;   // 0: a CAL_START edge waits
  logic       intr_n;  // 0: PD stopped an unfinished search
  logic       run_n;   // 0: the search is held at its first step
  /* verilator lint_on SYNCASYNCNET */
  logic       ack_n;   // 0: a pending request is taken
  logic       ph;      // 1 in the second period of a pair
  logic       done;
  logic [2:0] k;       // pair: 7 settling, b+1 decides TRIM[b], 0 done
  logic [5:0] dec;     // this CLK rise ends the decision of TRIM[b]

  assign done      = (k == 3'd0);
  assign CAL_DONE  = done;
  assign CAL_EN    = ~done;
  assign CAL_FIRST = ~((ph & run_n) | done);

  // Edge stores, acting with CLK stopped.
  always_ff @(posedge CAL_START or negedge ack_n)
    if (!ack_n) req_n <= 1'b1;
    else        req_n <= 1'b0;

  always_ff @(posedge PD or negedge run_n)
    if (!run_n) intr_n <= 1'b1;
    else        intr_n <= done;

  // Hold and release on CLK falls, half a period from the rises.
  always_ff @(negedge CLK or negedge req_n)
    if (!req_n) run_n <= 1'b0;
    else        run_n <= intr_n;

  always_ff @(negedge CLK) ack_n <= run_n | req_n;

  // Pair phase; PD's edge store ends a second period at once.
  always_ff @(posedge CLK or negedge intr_n)
    if (!intr_n) ph <= 1'b0;
    else         ph <= ~ph & ~done & run_n;

  always_comb
    for (int b = 0; b < 6; b++) dec[b] = ph && (k == 3'(b + 1));

  always_ff @(posedge CLK or negedge run_n)
    if (!run_n) begin
      k    <= 3'd7;
      TRIM <= 6'b100000;
    end else begin
      if (ph && !done) k <= k - 3'd1;
      // bit b stays 1 only if COMP = 1; bit b-1 becomes the trial bit
      TRIM <= (TRIM | {1'b0, dec[5:1]}) & ~(dec & {6{~COMP}});
    end
endmodule

// d_cosim top: one input and one output vector (vlnggen reorders ports)
// in_bits  = {CLK, CAL_START, PD, COMP}
// out_bits = {CAL_EN, CAL_FIRST, TRIM[5:0], CAL_DONE}
module tempo_cal_cosim (
    input  logic [3:0] in_bits,
    output logic [8:0] out_bits
);
  logic       cal_en, cal_first, cal_done;
  logic [5:0] trim;
  tempo_cal dut (
      .CLK(in_bits[3]), .CAL_START(in_bits[2]), .PD(in_bits[1]), .COMP(in_bits[0]),
      .CAL_EN(cal_en), .CAL_FIRST(cal_first), .TRIM(trim), .CAL_DONE(cal_done)
  );
  // Power-up: the edge stores idle, so that the zero start is consistent.
  initial begin
    dut.req_n  = 1'b1;
    dut.intr_n = 1'b1;
    dut.run_n  = 1'b1;
    dut.ack_n  = 1'b1;
  end
  assign out_bits = {cal_en, cal_first, trim, cal_done};
endmodule
