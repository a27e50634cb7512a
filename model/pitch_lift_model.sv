`timescale 1ns / 1ps

module pitch_lift_model #(
    parameter real OFFSET_V       = 0.0,
    parameter real NOISE_V        = 0.0,
    parameter real DECISION_T0_S  = 15e-6,
    parameter real DECISION_TAU_S = 0.0,
    parameter real WAKEUP_S       = 130e-6,
    parameter real IDD_ON_A       = 150e-9,
    parameter real IDD_OFF_A      = 0.3e-9,

    // group weights in LSB, bit 0 to bit 7, then the terminating unit
    parameter real WEIGHT_0 = 1.0,
    parameter real WEIGHT_1 = 2.0,
    parameter real WEIGHT_2 = 4.0,
    parameter real WEIGHT_3 = 8.0,
    parameter real WEIGHT_4 = 16.0,
    parameter real WEIGHT_5 = 32.0,
    parameter real WEIGHT_6 = 64.0,
    parameter real WEIGHT_7 = 128.0,
    parameter real WEIGHT_8 = 1.0,

    // top-plate step per volt of input, by default 256 units of 6.3 fF against 30 fF of
    // top-plate wiring and switch junctions
    parameter real PLATE_GAIN = 256 * 6.3e-15 / (256 * 6.3e-15 + 30e-15),

    parameter int  SEED = 1
) (
    input  real  VDD,
    input  real  VSS,
    input  real  VREF,
    input  real  VIN,
    input  logic EN,
    input  logic CMP_CLKB,
    input  logic SMP_CLKB,
    input  logic HIZ,
    input  logic B7,
    input  logic B6,
    input  logic B5,
    input  logic B4,
    input  logic B3,
    input  logic B2,
    input  logic B1,
    input  logic B0,
    output logic CMP
);

  localparam real FULL_SCALE = WEIGHT_0 + WEIGHT_1 + WEIGHT_2 + WEIGHT_3 + WEIGHT_4 + WEIGHT_5
                             + WEIGHT_6 + WEIGHT_7 + WEIGHT_8;

  // vcm cancels from the decision, so a fixed level serves
  localparam real VCM = 0.5;

  // decision law: t0 at this input beyond the offset, t0 + tau ln(LAW_INPUT_V / |v|) below it
  localparam real LAW_INPUT_V = 2e-3;

  // a slower decision is not scheduled at all, so that no event lies beyond any clock
  localparam real NEVER_S = 1.0;

  logic [7:0]  code;
  real         vin_held;
  real         vdac;
  real         vtop;
  real         vrefp;
  real         idd;
  logic        awake;
  int          noise_seed;
  realtime     enable_time;
  int unsigned releases;
  logic [32:0] settled;

  assign code = {B7, B6, B5, B4, B3, B2, B1, B0};

  initial begin
    noise_seed  = SEED;
    enable_time = 0.0;
    awake       = 1'b0;
    releases    = 0;
    vin_held    = 0.0;
    CMP         = 1'bx;
  end

  // supply current
  always @* idd = (EN === 1'b1) ? IDD_ON_A : IDD_OFF_A;

  // sample held on the bottom plates when the sampling switches open
  always @(posedge SMP_CLKB) vin_held = VIN - VSS;

  // top plate
  // a code's transition lies at VREF times its set weights over the sum of all nine, which is
  // the charge balance of the array, whatever the top plate's parasitic
  // while HIZ is high the bottom plates hold the sample, so the top sits at VCM
  always @* begin
    vdac = (VREF - VSS) / FULL_SCALE
         * (B0 * WEIGHT_0 + B1 * WEIGHT_1 + B2 * WEIGHT_2 + B3 * WEIGHT_3
            + B4 * WEIGHT_4 + B5 * WEIGHT_5 + B6 * WEIGHT_6 + B7 * WEIGHT_7);
    vrefp = VCM;
    if (HIZ === 1'b1) vtop = VCM;
    else              vtop = VCM + PLATE_GAIN * (vdac - vin_held);
  end

  // bias wake-up after EN rises
  // the comparator output is not valid until the bias has settled
  always @(posedge EN) enable_time = $realtime;

  function automatic real decision_time(input real input_v);
    real magnitude;
    magnitude = (input_v < 0.0) ? -input_v : input_v;
    if (DECISION_TAU_S <= 0.0 || magnitude >= LAW_INPUT_V) return DECISION_T0_S;
    if (magnitude <= LAW_INPUT_V * $exp(-(NEVER_S - DECISION_T0_S) / DECISION_TAU_S)) return NEVER_S;
    return DECISION_T0_S + DECISION_TAU_S * $ln(LAW_INPUT_V / magnitude);
  endfunction

  // comparator: reference plate on INP, top plate on INN
  always @(posedge CMP_CLKB) releases = releases + 1;

  // each decision lands after its own delay with the release count it started in. One that
  // lands after precharge has returned is dropped, and the set-reset latch keeps the last.
  always @(negedge CMP_CLKB) begin : decide
    real  input_v;
    real  delay_s;
    logic decision;
    awake   = (EN === 1'b1) && ($realtime - enable_time >= WAKEUP_S * 1e9);
    input_v = vrefp - vtop - OFFSET_V;
    if (NOISE_V > 0.0) input_v = input_v + NOISE_V * $dist_normal(noise_seed, 0, 1_000_000) / 1.0e6;
    if (!awake || $isunknown(code)) begin
      decision = 1'bx;
      delay_s  = DECISION_T0_S;
    end else begin
      decision = (input_v > 0.0);
      delay_s  = decision_time(input_v);
    end
    if (delay_s < NEVER_S) settled <= #(delay_s * 1e9) {releases, decision};
  end

  always @(settled) if (settled[32:1] == releases) CMP = settled[0];

endmodule
