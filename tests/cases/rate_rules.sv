// rate_rules: what SKIP, THR and VEN of tempo_cal must be, period by period, by the thermal rate's rules
`timescale 1ns / 1ps
// A period runs from a CLK rise to the next; its hold is its CLK-low half.
// - RATE is taken at CLK rises (rq) from its value at the CLK fall before.
// - Starts: the rise that ends a search, a rise that takes a change of rq,
//   and the first rise after PD (the search ended): period 0 of a frame.
//   Otherwise the period counts on, 0 to 7 and again.
// - SKIP, set at CLK falls only: 1 from the fall of period 0 to the fall of
//   period 7 at rq = 1, 0 at rq = 0, before the first rise after PD, in a
//   search and in PD.
// - THR = rq & CAL_DONE.
// - A hold is valid from the period NS after a search's end or a change of
//   rq; from period 2 after PD's start, or NS when PD came while the hold was
//   not valid (a blank, or periods 0 and 1 of a frame: the trim's gate line may
//   still be moving); at rq = 1 never in period 0.
// - VEN rises only at CLK falls, into a valid hold, and falls at the CLK rise
//   into a period that is not valid (at rq = 1, the rise that ends period 7);
//   0 in a search and in PD, at once.
// A CLK rise in PD (the clock's last, as PD stops it) takes RATE only.
module rate_rules #(
  parameter int NS = 6,            // tempo_cal's NS
  parameter real SETTLE = 8.0      // ns after a CLK rise at which CAL_DONE is read
) (
  input logic CLK, PD, RATE, CAL_DONE,
  input logic ARM          // the bench has given its first CAL_START
);
  logic searched = 1'b0;   // a search has run since ARM
  logic known = 1'b0;      // one has ended since: the rules hold
  logic r1 = 1'b0, rq = 1'b0, rq_last = 1'b0;
  logic done_last = 1'b0;  // CAL_DONE at the last rise out of PD
  int   p = -1;            // period of the frame, -1 before the first start
  int   n = 0;             // periods since the last start
  int   t = NS;            // first valid period after it
  logic valid = 1'b0;      // this period's hold is valid
  logic hold_ok = 1'b0;    // the last hold was valid
  logic waking = 1'b0;     // PD came with the search ended; no rise since
  logic skip = 1'b0, ven = 1'b0;

  wire e_skip = known & skip & (CAL_DONE === 1'b1) & !PD;
  wire e_ven  = known & ven & (CAL_DONE === 1'b1) & !PD;
  wire e_thr  = known & rq & (CAL_DONE === 1'b1);

  always @(posedge PD) begin
    if (CAL_DONE === 1'b1) waking = 1'b1;
    skip = 1'b0;
    ven = 1'b0;
  end

  always @(negedge CLK) begin
    r1 = RATE;
    skip = rq & (p >= 0) & !waking & (p != 7);
    ven = valid & !waking;
    if (!waking) hold_ok = valid;
  end

  always @(posedge CLK) begin : rise
    logic in_pd, woke;
    in_pd = PD;
    woke = waking;
    rq_last = rq;
    rq = r1;
    #(SETTLE);
    if (in_pd) disable rise;
    if (CAL_DONE !== 1'b1) begin
      searched = ARM;
      done_last = 1'b0;
      waking = 1'b0;
      p = -1;
      valid = 1'b0;
      ven = 1'b0;
      disable rise;
    end
    if (!done_last || rq != rq_last) begin
      known = known | (searched & !done_last);
      p = 0;
      n = 0;
      t = NS;
    end else if (woke) begin
      p = 0;
      n = 0;
      t = hold_ok ? 2 : NS;
    end else begin
      p = (p + 1) % 8;
      if (n < 1000) n = n + 1;
    end
    done_last = 1'b1;
    if (woke) waking = 1'b0;   // not a PD that came after the edge
    valid = (n >= t) && (!rq || p != 0);
    ven = ven & valid;
  end
endmodule
