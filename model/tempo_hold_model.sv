// tempo_hold_model: real-number model of the tempo-hold track-and-hold
`timescale 1ns / 1ps
module tempo_hold_model #(
  // defaults: the fit at tt (model/run_model.py), which the model bench overrides at each corner
  parameter real VOS_MV = 0.0,           // raw input-referred offset of the OTA (series with SUMP)
  parameter real VDD = 1.8,              // V; VCMO = VDD/2
  // tracking: each plate follows its pin through RS + Ron(v) into CS_PF + CP_PF
  parameter real RS_OHM = 200.0,         // the bench's source, a side
  parameter real RON_MID_OHM = 68.99,    // bootstrapped switch at 0.9 V
  parameter real RON_SLOPE_OHM_V = 12.28,  // dRon/dv about 0.9 V
  parameter real RON_CURV_OHM_V2 = -0.4665,  // d2Ron/dv2 / 2 about 0.9 V
  parameter real CS_PF = 1.04,           // Cs, a side (the cap corner moves it)
  parameter real CP_PF = 0.06317,        // the plate's own capacitance to ground in track
  parameter real SAMPLE_DELAY_NS = 0.33,  // PH1E fall to the summing-node switches open (drivers)
  // in track the plate's current through the summing-node switch moves the summing node:
  // the charge on Cs lags its plate by SUM_LAG_NS (that switch's resistance x Cs)
  parameter real SUM_LAG_NS = 1.663,
  // the sampled value's parts in v^2 s, v^4 s, v^6 s and v s^2 (v differential, s its
  // slope in V/ns): the lag's dependence on the level beyond Ron's, and a part that grows
  // with the tone's frequency and that no term of the level alone carries
  parameter real TRK_V2S_NS_V2 = 0.0005155,
  parameter real TRK_V4S_NS_V4 = 0.0,
  parameter real TRK_V6S_NS_V6 = 0.0,
  parameter real TRK_VS2_NS2_V2 = -0.3261,
  // hold edge: charge left on a summing node, q(x) = Q0 + Q1 x + Q2 x^2 + Q3 x^3 + Q5 x^5,
  // x = v - 0.9 V (the residual of the static transfer once the finite gain is taken out)
  parameter real Q_PED_FC = 0.0,         // pedestal (common to both sides)
  parameter real Q_LIN_FC_V = 0.6419,
  parameter real Q_QUAD_FC_V2 = 0.0,
  parameter real Q_CUB_FC_V3 = -0.1738,
  parameter real Q_QUIN_FC_V5 = 3.269,
  // hold loop: flip-around, feedback factor BETA, open-loop gain A(v) over the output swing
  parameter real BETA = 0.865,
  parameter real GAIN_MID_DB = 63.9,     // small-signal, at zero differential output
  parameter real GAIN_EDGE_DB = 63.2,    // small-signal, at +-0.25 V a side
  parameter real TAU_NS = 1.607,         // hold loop, 1/(2 pi f_unity)
  // a rising and a falling output side; the model bench gives both the differential
  // output's half-step slew, since a side's own step also carries the output CM's move
  parameter real SLEW_POS_V_US = 42.88,
  parameter real SLEW_NEG_V_US = 42.88,
  parameter real FLIP_DELAY_NS = 0.274,  // PH2's rise to the flip switches' gates at VDD/2
  // in track the plates' current through the summing-node switches drives the OTA against
  // its reset switches: the outputs leave VCMO by dev = -TRK_DEV_NS x dv_d/dt, lagging by
  // TRK_DEV_TAU_NS; each hold starts from there
  parameter real TRK_DEV_NS = 2.277,
  parameter real TRK_DEV_TAU_NS = 6.148,
  // the slow part of the hold's settling, from where it starts (dev) and ends (v), as it
  // stands at the read (55 ns after the hold edge) and decaying with TAIL_TAU_NS (CM loop,
  // R_CM taps, folding nodes after a kick), differential:
  // tail = (S1 v + S3 v^3 + S5 v^5 + D1 dev + D3 dev v^2 + DEV3 dev^3)
  //        x exp(-(t - 55 ns) / TAIL_TAU_NS)
  parameter real TAIL_S1 = 8.454e-06,
  parameter real TAIL_S3 = -1.883e-05,
  parameter real TAIL_S5 = -5.9e-07,
  parameter real TAIL_D1 = -0.0007133,
  parameter real TAIL_D3 = 0.001901,
  parameter real TAIL_DEV3 = 0.0,
  parameter real TAIL_TAU_NS = 74.05,
  // the thermal bias (THR high, the OTA at an eighth of its current): the hold loop's gain,
  // its tau and the differential half-step's slew; the tail, on DC levels, from where the
  // hold ends (v): a settled part that the 4 MS/s charge and the thermal gain leave, and a
  // part that decays from the read 440 ns after the hold edge, differential:
  // tail = C1 v + C3 v^3 + (S1 v + S3 v^3) exp(-(t - 440 ns) / TAIL_T_TAU_NS), fitted from
  // 440 ns on and held at its 440 ns value before (a time constant of tens of ns would
  // otherwise grow without bound towards the flip)
  parameter real GAIN_MID_T_DB = 51.685,
  parameter real GAIN_EDGE_T_DB = 51.409,
  parameter real TAU_T_NS = 11.573,
  parameter real SLEW_T_V_US = 4.599,
  parameter real TAIL_T_C1 = 5.7936e-04,
  parameter real TAIL_T_C3 = -1.1964e-04,
  parameter real TAIL_T_S1 = -5.9694e-05,
  parameter real TAIL_T_S3 = 1.2418e-04,
  parameter real TAIL_T_TAU_NS = 10000.0,  // slower than the frame: a creep
  // offset trim: I(FOLDN) - I(FOLDP) = 2 (c - 32) Iu, less Iu in calibration
  parameter real TRIM_STEP_MV = 0.2993,  // 2 Iu / gm, input-referred
  parameter real TRIM_SIGMA_PCT = 0.0,   // unit current spread, sigma(I)/I (tempo_trimdac: 0.54)
  parameter integer TRIM_SEED = 1,
  // calibration: open-loop integration, comparator on the outputs
  parameter real INT_GAIN = 219.1,       // gm x 250 ns / C_L: output V per input V over 250 ns
  parameter real COMP_OS_MV = 0.0,       // comparator offset at the outputs
  // kT/C and OTA noise at the held output (an estimate from .noise), differential
  parameter real NOISE_UV_RMS = 223.8,
  parameter integer NOISE_SEED = 1,
  // VALID's rise behind VEN and the hold, a current-charged MIM in the clock block (32 to 47 ns); its fall is at once
  parameter real VALID_DELAY_NS = 40.0
) (
  input  real        INP, INN,
  input  logic       PH1, PH1E, PH2,
  input  logic       PD, CAL_START,
  input  logic       RATE = 1'b0,      // 1 = a sample every eight periods (thermal rate)
  output real        OUTP, OUTN,
  output logic       CAL_DONE,
  output logic [5:0] TRIM,
  output logic       VALID            // the held output is a sample the SAR may take
);
  localparam real VCM_IN = 0.9;
  localparam real VCMO = VDD / 2.0;
  localparam real A_MID = 10.0 ** (GAIN_MID_DB / 20.0);
  localparam real A_EDGE = 10.0 ** (GAIN_EDGE_DB / 20.0);
  localparam real A_MID_T = 10.0 ** (GAIN_MID_T_DB / 20.0);
  localparam real A_EDGE_T = 10.0 ** (GAIN_EDGE_T_DB / 20.0);

  // ---------------------------------------------------------------- clocks
  // tempo_clocks: each phase through a latch open while the phase is low; SKIP, latched
  // while PH1 is low, suppresses the track (input and summing-node switches, output reset)
  // and holds the flip switches closed, so that a frame's hold runs through its eight periods
  logic cal_en, cal_first, skip, thr, ven;
  logic comp = 1'b0;                 // the comparator's latch
  logic en_s1 = 1'b0, en_s1e = 1'b0, en_s2 = 1'b0, en_ph1 = 1'b0, en_ph2 = 1'b0;
  logic skip_l = 1'b0;
  always @* if (!PH1)  en_s1  = !PD && !cal_en;
  always @* if (!PH1E) en_s1e = !PD;
  always @* if (!PH2)  en_s2  = !PD && !cal_en;
  always @* if (!PH1)  en_ph1 = !PD;
  always @* if (!PH2)  en_ph2 = !PD;
  always @* if (!PH1)  skip_l = skip;
  wire s1g   = PH1 & en_s1 & !skip_l;          // input switches (track)
  wire s1eg  = PH1E & en_s1e & !skip_l;        // summing nodes on VCMI: its fall samples
  wire s2g   = (PH2 & en_s2) | skip;           // flip switches (hold)
  wire ph1g  = PH1 & en_ph1;
  wire ph2g  = PH2 & en_ph2;
  wire lclk  = !ph2g;                          // logic clock, high in PD
  wire rst   = PD | (ph1g & ((!cal_en & !skip_l) | cal_first));   // outputs to VCMO
  wire strobe = ph2g & cal_en & !cal_first;

  // VALID = VEN & HOLD & !PD, HOLD the flip switches' gate: its rise VALID_DELAY_NS late,
  // so that a shorter VEN pulse is swallowed, its fall at once
  wire valid_now = ven & s2g & !PD;
  int unsigned valid_gen = 0;
  initial VALID = 1'b0;
  always @(valid_now) begin
    valid_gen = valid_gen + 1;
    if (!valid_now) VALID = 1'b0;
    else fork valid_rise(valid_gen); join_none
  end
  task automatic valid_rise(input int unsigned gen);
    #(VALID_DELAY_NS);
    if (gen == valid_gen) VALID = 1'b1;
  endtask

  // ---------------------------------------------------------------- logic
  tempo_cal u_cal (
      .CLK(lclk), .CAL_START(CAL_START), .PD(PD), .COMP(comp), .RATE(RATE),
      .CAL_EN(cal_en), .CAL_FIRST(cal_first), .TRIM(TRIM), .CAL_DONE(CAL_DONE),
      .SKIP(skip), .THR(thr), .VEN(ven)
  );

  // ---------------------------------------------------------------- trim
  // weight of cell b in units: 2^b (1 + e_b), e_b ~ N(0, sigma / sqrt(2^b)); fixed and half cells 1 unit
  real w[0:5];
  real w_fix, w_half;
  integer tseed;
  initial begin
    tseed = TRIM_SEED;
    for (int b = 0; b < 6; b++)
      w[b] = (2.0 ** b) + $sqrt(2.0 ** b) * (TRIM_SIGMA_PCT / 100.0) * ($dist_normal(tseed, 0, 1000000) / 1.0e6);
    w_fix  = 1.0 + (TRIM_SIGMA_PCT / 100.0) * ($dist_normal(tseed, 0, 1000000) / 1.0e6);
    w_half = 1.0 + (TRIM_SIGMA_PCT / 100.0) * ($dist_normal(tseed, 0, 1000000) / 1.0e6);
  end
  // input-referred trim in mV: (units into FOLDN - units into FOLDP) x Iu / gm
  function automatic real trim_mv(input logic [5:0] code, input logic cal);
    real u;
    u = -w_fix - (cal ? w_half : 0.0);
    for (int b = 0; b < 6; b++) u += (code[b] === 1'b1) ? w[b] : -w[b];
    return u * TRIM_STEP_MV / 2.0;
  endfunction
  function automatic real vos_eff_v();
    return (VOS_MV - trim_mv(TRIM, cal_en)) * 1.0e-3;
  endfunction

  // ---------------------------------------------------------------- tracking
  // dv/dt = (vin - v) / tau(v), tau = (RS + Ron(v)) (CS + CP); the pin moves linearly between its
  // events, so over each interval v(t) = vin(t) - s tau + (v0 - vin0 + s tau) exp(-dt / tau)
  function automatic real ron(input real v);
    real x;
    x = v - VCM_IN;
    return RON_MID_OHM + RON_SLOPE_OHM_V * x + RON_CURV_OHM_V2 * x * x;
  endfunction
  function automatic real track(input real v0, input real vin0, input real s, input real dt);
    real tau;
    tau = (RS_OHM + ron(v0)) * (CS_PF + CP_PF) * 1.0e-3;  // ns
    return vin0 + s * dt - s * tau + (v0 - vin0 + s * tau) * $exp(-dt / tau);
  endfunction

  real vcp = 0.9, vcn = 0.9;          // plate voltages
  real inp0 = 0.9, inn0 = 0.9;        // pins at the last event
  real sp = 0.0, sn = 0.0;            // their slopes, V/ns
  real dev = 0.0;                     // outputs' differential deviation in track
  realtime t0 = 0;
  always @(INP or INN) begin
    realtime dt;
    dt = $realtime - t0;
    if (dt > 0) begin
      // the plates are followed through hold too: a track starts ~120 ns before its sample,
      // hundreds of time constants, so the level they start from does not reach the sample
      vcp = track(vcp, inp0, sp, dt);
      vcn = track(vcn, inn0, sn, dt);
      dev = lag(dev, sp - sn, dt);
      sp = (INP - inp0) / dt;
      sn = (INN - inn0) / dt;
    end
    inp0 = INP;
    inn0 = INN;
    t0 = $realtime;
    if (rst && !PD && !cal_en) put(dev);
  end
  // the track-phase deviation of the outputs follows -TRK_DEV_NS x slope through one pole
  function automatic real lag(input real d0, input real s_d, input real dt);
    return -TRK_DEV_NS * s_d + (d0 + TRK_DEV_NS * s_d) * $exp(-dt / TRK_DEV_TAU_NS);
  endfunction

  // ---------------------------------------------------------------- hold edge
  // charge q(v) on the summing node: the plate reads v - q / Cs
  function automatic real q_fc(input real v);
    real x;
    x = v - VCM_IN;
    return Q_PED_FC + Q_LIN_FC_V * x + Q_QUAD_FC_V2 * x * x + Q_CUB_FC_V3 * x * x * x
           + Q_QUIN_FC_V5 * x * x * x * x * x;
  endfunction
  // finite gain: the small-signal gain falls over the swing, A(v) = A_mid (1 - g u^2) with
  // u = v_d / 0.5 V (one side at +-0.25 V) and g = 1 - A_edge / A_mid; the OTA's input to hold
  // v_d is x(v_d) = integral of dv / A(v) = (0.5 V / A_mid) atanh(sqrt(g) u) / sqrt(g);
  // A_mid and A_edge those of the bias that the hold runs at (t: thermal)
  function automatic real x_in(input real vd, input logic t);
    real a_mid, g, u, z;
    a_mid = t ? A_MID_T : A_MID;
    g = 1.0 - (t ? A_EDGE_T : A_EDGE) / a_mid;
    u = vd / 0.5;
    if (g < 1.0e-9) return vd / a_mid;
    z = $sqrt(g) * u;
    if (z > 0.999999) z = 0.999999;
    if (z < -0.999999) z = -0.999999;
    return (0.5 / a_mid) * 0.5 * $ln((1.0 + z) / (1.0 - z)) / $sqrt(g);
  endfunction

  real vs_d;       // sampled differential, injection and noise included
  real vt_d;       // the value the hold settles to
  real dev_s;      // the outputs' deviation when the hold starts
  realtime t_hold, t_flip;
  logic holding = 1'b0;
  logic sampled = 1'b0;
  logic thr_s = 1'b0;   // the bias at the sample, which the hold runs at
  integer nseed = NOISE_SEED;
  // the sample: PH1E falls, the summing-node switches open SAMPLE_DELAY_NS later
  always @(negedge s1eg) if (!PD && !cal_en) begin
    sampled = 1'b0;
    #(SAMPLE_DELAY_NS);
    sample();
    sampled = 1'b1;
  end
  task automatic sample();
    realtime dt;
    real vsp, vsn;
    dt = $realtime - t0;
    vsp = track(vcp, inp0, sp, dt) - SUM_LAG_NS * sp;
    vsn = track(vcn, inn0, sn, dt) - SUM_LAG_NS * sn;
    vsp = vsp - q_fc(vsp) / (CS_PF * 1.0e3);
    vsn = vsn - q_fc(vsn) / (CS_PF * 1.0e3);
    vs_d = vsp - vsn;
    vs_d += -(TRK_V2S_NS_V2 + (TRK_V4S_NS_V4 + TRK_V6S_NS_V6 * vs_d * vs_d) * vs_d * vs_d)
            * vs_d * vs_d * (sp - sn) + TRK_VS2_NS2_V2 * vs_d * (sp - sn) * (sp - sn);
    dev_s = lag(dev, sp - sn, dt);
    thr_s = thr;
    if (NOISE_UV_RMS > 0.0) vs_d += NOISE_UV_RMS * 1.0e-6 * ($dist_normal(nseed, 0, 1000000) / 1.0e6);
    // flip-around: the summing nodes end at -(vos + x(v_out)), which the output carries / BETA
    vt_d = vs_d;
    for (int i = 0; i < 6; i++) vt_d = vs_d - (vos_eff_v() + x_in(vt_d, thr_s)) / BETA;
    t_hold = $realtime - SAMPLE_DELAY_NS;
  endtask

  // one side, t ns after the flip, from v0 to v1 (from VCMO): slewing at sr while the error
  // exceeds sr tau (for t_ov ns), then a single pole; sr and tau those of the hold's bias
  function automatic real side(input real v0, input real v1, input real t);
    real d, sr, ad, t_ov, e, sg, tau;
    d = v1 - v0;
    sg = (d < 0.0) ? -1.0 : 1.0;
    if (thr_s) sr = SLEW_T_V_US * 1.0e-3;  // V/ns
    else sr = ((d > 0.0) ? SLEW_POS_V_US : SLEW_NEG_V_US) * 1.0e-3;
    tau = thr_s ? TAU_T_NS : TAU_NS;
    ad = sg * d;
    if (t <= 0.0) return v0;
    t_ov = (ad > sr * tau) ? (ad - sr * tau) / sr : 0.0;
    if (t < t_ov) e = ad - sr * t;
    else e = (ad - sr * t_ov) * $exp(-(t - t_ov) / tau);
    return v1 - sg * e;
  endfunction
  // t_h: ns after the hold edge
  function automatic real tail(input real v, input real d, input real t_h);
    if (t_h <= 0.0) return 0.0;
    if (thr_s) return TAIL_T_C1 * v + TAIL_T_C3 * v * v * v + (TAIL_T_S1 * v + TAIL_T_S3 * v * v * v)
                      * $exp(-((t_h > 440.0) ? t_h - 440.0 : 0.0) / TAIL_T_TAU_NS);
    return (TAIL_S1 * v + TAIL_S3 * v * v * v + TAIL_S5 * v * v * v * v * v + TAIL_D1 * d
            + TAIL_D3 * d * v * v + TAIL_DEV3 * d * d * d) * $exp(-(t_h - 55.0) / TAIL_TAU_NS);
  endfunction

  // ---------------------------------------------------------------- calibration
  // open loop, inputs shorted: from the end of the output reset the outputs part at
  // INT_GAIN x vos_eff per 250 ns (OUTN above OUTP for a positive trimmed offset), up to the rails
  realtime t_int;
  function automatic real vint_d(input realtime t);
    real v;
    v = -INT_GAIN * vos_eff_v() * (t / 250.0);
    if (v > VCMO) v = VCMO;
    if (v < -VCMO) v = -VCMO;
    return v;
  endfunction
  always @(negedge rst) t_int = $realtime;
  always @(posedge strobe) comp = (-vint_d($realtime - t_int) + COMP_OS_MV * 1.0e-3) > 0.0;

  // ---------------------------------------------------------------- outputs
  task automatic put(input real vd);
    OUTP = VCMO + vd / 2.0;
    OUTN = VCMO - vd / 2.0;
  endtask
  initial put(0.0);
  always @(posedge PD) begin holding = 1'b0; OUTP = VDD; OUTN = VDD; end
  always @(posedge rst) if (!PD) begin holding = 1'b0; put(0.0); end
  always @(posedge strobe) put(vint_d($realtime - t_int));
  // hold: from the flip the outputs are evaluated in closed form each ns up to the read,
  // 55 ns after the hold edge, whose value they keep until the next track; at the thermal
  // bias each ns through the frame, whose tail runs to its end
  always @(posedge s2g) if (!PD) begin
    holding = 1'b1;
    t_flip = $realtime + FLIP_DELAY_NS;
    wait (sampled);
    while (holding && (thr_s || ($realtime + 1.0) < (t_hold + 55.0))) begin
      put_hold($realtime - t_flip);
      #1;
    end
    if (holding) begin
      #(t_hold + 55.0 - $realtime);
      if (holding) put_hold($realtime - t_flip);
    end
  end
  task automatic put_hold(input real t);
    real th;
    th = $realtime - t_hold;
    OUTP = VCMO + side(dev_s / 2.0, vt_d / 2.0, t) + tail(vt_d, dev_s, th) / 2.0;
    OUTN = VCMO + side(-dev_s / 2.0, -vt_d / 2.0, t) - tail(vt_d, dev_s, th) / 2.0;
  endtask
endmodule
