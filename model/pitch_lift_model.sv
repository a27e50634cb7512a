`timescale 1ns / 1ps

module pitch_lift_model #(
    parameter real OFFSET_V   = 0.0,
    parameter real NOISE_V    = 0.0,
    parameter real DECISION_S = 15e-6,
    parameter real WAKEUP_S   = 130e-6,
    parameter real IDD_ON_A   = 150e-9,
    parameter real IDD_OFF_A  = 0.3e-9,
    parameter int  SEED       = 1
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

  // 2 x 2 um cap_cmim units, and the top plate's wiring and switch junctions
  localparam int  UNITS = 256;
  localparam real C_UNIT = 6.3e-15;
  localparam real C_ARRAY = UNITS * C_UNIT;
  localparam real C_TOP_PARASITIC = 30e-15;
  localparam real PLATE_GAIN = C_ARRAY / (C_ARRAY + C_TOP_PARASITIC);

  // vcm cancels from the decision, so a fixed level serves
  localparam real VCM = 0.5;

  logic [7:0] code;
  real        vin_held;
  real        vdac;
  real        vtop;
  real        vrefp;
  real        idd;
  logic       awake;
  int         noise_seed;
  realtime    enable_time;
  int         releases;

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

  // top plate: Q = C_ARRAY (VCM - vin_held) + C_TOP VCM, kept while the plates are driven
  // while HIZ is high the bottom plates hold the sample, so the top sits at VCM
  always @* begin
    vdac  = (VREF - VSS) * code / UNITS;
    vrefp = VCM;
    if (HIZ === 1'b1) vtop = VCM;
    else              vtop = VCM + PLATE_GAIN * (vdac - vin_held);
  end

  // bias wake-up after EN rises
  // the comparator output is not valid until the bias has settled
  always @(posedge EN) enable_time = $realtime;

  // comparator: reference plate on INP, top plate on INN
  // a decision is lost when precharge returns before it, and the set-reset latch keeps the last one
  always @(posedge CMP_CLKB) releases = releases + 1;

  always @(negedge CMP_CLKB) begin : decide
    int   ticket;
    real  input_v;
    logic decision;
    ticket  = releases;
    awake   = (EN === 1'b1) && ($realtime - enable_time >= WAKEUP_S * 1e9);
    input_v = vrefp - vtop - OFFSET_V;
    if (NOISE_V > 0.0) input_v = input_v + NOISE_V * $dist_normal(noise_seed, 0, 1_000_000) / 1.0e6;
    if (!awake || $isunknown(code)) decision = 1'bx;
    else decision = (input_v > 0.0);
    #(DECISION_S * 1e9);
    if (ticket == releases) CMP = decision;
  end

endmodule
