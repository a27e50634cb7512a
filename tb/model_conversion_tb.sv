`timescale 1ns / 1ps

// sar_ctrl with the real-number model, clocked like the conversion deck; the model bench runs it on
// the deck's input levels (+inputs=FILE) or, with SINE_CYCLES above zero, on a coherent sine
module model_conversion_tb #(
    parameter real OFFSET_V       = 0.0,
    parameter real NOISE_V        = 0.0,
    parameter real DECISION_T0_S  = 15e-6,
    parameter real DECISION_TAU_S = 0.0,
    parameter real WAKEUP_S       = 130e-6,
    parameter real IDD_ON_A       = 150e-9,
    parameter real IDD_OFF_A      = 0.3e-9,
    parameter real WEIGHT_0       = 1.0,
    parameter real WEIGHT_1       = 2.0,
    parameter real WEIGHT_2       = 4.0,
    parameter real WEIGHT_3       = 8.0,
    parameter real WEIGHT_4       = 16.0,
    parameter real WEIGHT_5       = 32.0,
    parameter real WEIGHT_6       = 64.0,
    parameter real WEIGHT_7       = 128.0,
    parameter real WEIGHT_8       = 1.0,
    parameter real PLATE_GAIN     = 256 * 6.3e-15 / (256 * 6.3e-15 + 30e-15),
    parameter int  SEED           = 1,
    parameter real SUPPLY_V       = 1.0,
    parameter int  CONVERSIONS    = 16,
    parameter int  SINE_CYCLES    = 0,
    parameter real SINE_AMPLITUDE = 0.48
);

  localparam real CLOCK_NS = 62_500.0;
  localparam real ENABLE_NS = 100_000.0;
  localparam real SAMPLE_NS = 16 * CLOCK_NS;
  localparam real PI = 3.141592653589793;

  real  vdd, vss, vref, vin;
  logic clk, en;
  logic cmp_clkb, smp_clkb, hiz, drdy, cmp;
  logic [7:0] code, dout;

  real  inputs[$];
  int   inputs_file, codes_file, ready_count;
  real  value, energy, last_time, idd_last;
  real  first_energy, first_time;
  string path;

  sar_ctrl u_sar_ctrl (
      .clk(clk), .en(en), .cmp(cmp),
      .cmp_clkb(cmp_clkb), .smp_clkb(smp_clkb), .hiz(hiz),
      .code(code), .dout(dout), .drdy(drdy)
  );

  pitch_lift_model #(
      .OFFSET_V(OFFSET_V), .NOISE_V(NOISE_V), .DECISION_T0_S(DECISION_T0_S),
      .DECISION_TAU_S(DECISION_TAU_S), .WAKEUP_S(WAKEUP_S), .IDD_ON_A(IDD_ON_A), .IDD_OFF_A(IDD_OFF_A),
      .WEIGHT_0(WEIGHT_0), .WEIGHT_1(WEIGHT_1), .WEIGHT_2(WEIGHT_2), .WEIGHT_3(WEIGHT_3),
      .WEIGHT_4(WEIGHT_4), .WEIGHT_5(WEIGHT_5), .WEIGHT_6(WEIGHT_6), .WEIGHT_7(WEIGHT_7),
      .WEIGHT_8(WEIGHT_8), .PLATE_GAIN(PLATE_GAIN), .SEED(SEED)
  ) u_model (
      .VDD(vdd), .VSS(vss), .VREF(vref), .VIN(vin),
      .EN(en), .CMP_CLKB(cmp_clkb), .SMP_CLKB(smp_clkb), .HIZ(hiz),
      .B7(code[7]), .B6(code[6]), .B5(code[5]), .B4(code[4]),
      .B3(code[3]), .B2(code[2]), .B1(code[1]), .B0(code[0]),
      .CMP(cmp)
  );

  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2) clk = ~clk;
  end

  // sine input, set half a clock ahead of the falling edge that ends sampling
  always @(posedge clk)
    if (SINE_CYCLES > 0)
      vin = vref / 2 + SINE_AMPLITUDE * vref
            * $sin(2 * PI * SINE_CYCLES * ($realtime + CLOCK_NS / 2) / (CONVERSIONS * SAMPLE_NS));

  // energy from the supply, integrated over each interval of constant current
  always @(u_model.idd) begin
    energy = energy_now();
    last_time = $realtime;
    idd_last = u_model.idd;
  end

  function automatic real energy_now();
    return energy + vdd * idd_last * ($realtime - last_time) * 1e-9;
  endfunction

  initial begin
    vdd = SUPPLY_V;
    vss = 0.0;
    vref = SUPPLY_V;
    en = 1'b0;
    energy = 0.0;
    last_time = 0.0;
    idd_last = 0.0;
    ready_count = 0;

    // one input voltage a conversion, changed after each drdy as the conversion deck does
    if (SINE_CYCLES == 0) begin
      if (!$value$plusargs("inputs=%s", path)) $fatal(1, "no +inputs=FILE");
      inputs_file = $fopen(path, "r");
      if (inputs_file == 0) $fatal(1, "cannot read %s", path);
      while ($fscanf(inputs_file, "%f", value) == 1) inputs.push_back(value);
      $fclose(inputs_file);
      if (inputs.size() != CONVERSIONS) $fatal(1, "%0d inputs in %s, expected %0d", inputs.size(), path, CONVERSIONS);
      vin = inputs[0];
    end else begin
      vin = vref / 2;
    end

    if (!$value$plusargs("codes=%s", path)) $fatal(1, "no +codes=FILE");
    codes_file = $fopen(path, "w");
    if (codes_file == 0) $fatal(1, "cannot write %s", path);

    #(ENABLE_NS) en = 1'b1;
  end

  // one code a drdy, read half a clock after it rises
  always @(posedge drdy) begin
    #(CLOCK_NS / 2);
    $fdisplay(codes_file, "%0d %.6f %0d", ready_count, $realtime * 1e-9, dout);
    if (ready_count == 0) begin
      first_energy = energy_now();
      first_time = $realtime;
    end
    ready_count = ready_count + 1;
    if (SINE_CYCLES == 0 && ready_count < CONVERSIONS) vin = inputs[ready_count];
    if (ready_count == CONVERSIONS) begin
      // average power between the first and the last code, as the conversion bench takes it
      $display("power_from_current_nw = %.4f",
               (energy_now() - first_energy) / (($realtime - first_time) * 1e-9) * 1e9);
      $fclose(codes_file);
      $finish;
    end
  end

  // a stuck sequence must end the run, so a count of clocks bounds it
  initial begin
    #(ENABLE_NS + (CONVERSIONS + 4) * SAMPLE_NS);
    $fatal(1, "only %0d of %0d conversions", ready_count, CONVERSIONS);
  end

endmodule
