// tb_model: the model's record bench: calibration, then held samples of a coherent tone or DC levels
`timescale 1ns / 1ps
`ifdef PARAMS_FILE
`include `PARAMS_FILE
`endif
`ifndef MODEL_PARAMS
`define MODEL_PARAMS
`endif
module tb_model #(
  parameter integer N = 1024,          // samples in the record
  parameter integer CYCLES = 499,      // tone cycles in it (coherent)
  parameter real AMP = 0.25,           // V peak a side: 1 Vpp differential
  // V a side on the 0.9 V CM (a static transfer's level), reached with 100 ns of time
  // constant, so that the pins move smoothly between their events and then stop
  parameter real DC = 0.0,
  // RATE = 1: a sample a frame, read T_READ after each frame's hold edge; with LEVELS > 0
  // (a static transfer) no tone: the pins move through LEVELS levels from -AMP to +AMP a
  // side, one a frame, each from just after the previous frame's read with 20 ns of time
  // constant (the model takes its pins as linear between their changes, so they must stop)
  parameter integer RATE_IN = 0,
  parameter integer LEVELS = 0,
  parameter real T_READ = 55.0,        // ns after the hold edge
  parameter real T_START = 4750.0      // ns: first period of the record
) ();
  localparam real PERIOD = 250.0;
  localparam real PI = 3.14159265358979323846;
  real INP = 0.9, INN = 0.9;
  logic PH1 = 1'b0, PH1E = 1'b0, PH2 = 1'b0, PD = 1'b0, CAL_START = 1'b0;
  logic RATE = (RATE_IN != 0);
  real level = (LEVELS > 0) ? -AMP : 0.0, level0 = 0.0;
  realtime t_level = 0;
  real OUTP, OUTN;
  logic CAL_DONE, VALID;
  logic [5:0] TRIM;

  tempo_hold_model #(`MODEL_PARAMS) dut (.*);

  // bench clock: PH1 0 to 122 ns, PH1E 0 to 121 ns, PH2 124 to 248 ns
  initial forever begin
    PH1 = 1'b1; PH1E = 1'b1;
    #121 PH1E = 1'b0;
    #1 PH1 = 1'b0;
    #2 PH2 = 1'b1;
    #124 PH2 = 1'b0;
    #2;
  end
  // the tone, 0.9 V CM, a pin update each ns (half-way between clock edges)
  initial begin
    #0.5;
    forever begin
      if (LEVELS > 0) INP = 0.9 + level + (level0 - level) * $exp(-($realtime - t_level) / 20.0);
      else INP = 0.9 + DC * (1.0 - $exp(-$realtime / 100.0))
                 + AMP * $sin(2.0 * PI * CYCLES * $realtime / (N * PERIOD));
      INN = 1.8 - INP;
      #1;
    end
  end

  integer f, k;
  string fname;
  initial begin
    if (!$value$plusargs("out=%s", fname)) fname = "model_samples.txt";
    #300 CAL_START = 1'b1;
    #250 CAL_START = 1'b0;
    wait (CAL_DONE === 1'b1);
    if ($realtime > T_START) begin
      $display("tb_model: calibration not done before the record (%0.1f ns)", $realtime);
      $finish(1);
    end
    $display("cal_done_us = %0.3f", $realtime / 1000.0);
    $display("trim_code = %0d", TRIM);
    f = $fopen(fname, "w");
    if (RATE_IN == 0) begin
      #(T_START - $realtime + 121.0 + T_READ + 1.0);
      for (k = 0; k < N; k++) begin
        $fdisplay(f, "%0d %.12e", k, OUTP - OUTN);
        #(PERIOD);
      end
    end else begin
      // a frame's hold edge is its one sample: the summing-node switches' gate falls
      #(T_START - $realtime);
      for (k = 0; k < ((LEVELS > 0) ? LEVELS : N); k++) begin
        @(negedge dut.s1eg);
        #(T_READ + 0.5);
        $fdisplay(f, "%0d %.12e", k, OUTP - OUTN);
        if (LEVELS > 1) begin
          level0 = level;
          level = AMP * (-1.0 + 2.0 * (k + 1) / (LEVELS - 1));
          t_level = $realtime;
        end
      end
    end
    $fclose(f);
    $finish;
  end
endmodule
