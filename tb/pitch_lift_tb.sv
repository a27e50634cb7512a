`timescale 1ns / 1ps

module pitch_lift_tb;

  localparam real HALF_PERIOD_NS = 31_250.0;
  localparam real CLOCK_NS = 2.0 * HALF_PERIOD_NS;
  localparam real SUPPLY_V = 1.0;
  localparam real LSB_V = SUPPLY_V / 256.0;

  // the first code on the 18th falling edge after EN rises, then one every 16 clocks
  localparam int FIRST_CODE_EDGE = 18;
  localparam int CONVERSION_CLOCKS = 16;

  localparam int CHANNELS = 3;
  localparam int RAMP_CONVERSIONS = 600;
  localparam real RAMP_NS = RAMP_CONVERSIONS * CONVERSION_CLOCKS * CLOCK_NS;
  localparam int START_SEEDS = 20;
  localparam int START_CONVERSIONS = 12;
  localparam int LISTED_FAILURES = 40;

  // the model has no noise, so a code may miss by 1 only this close to a code edge
  localparam real EDGE_LSB = 0.01;

  // input steps every 10 us, offset by 3 us so that none meets a clock edge
  localparam real INPUT_STEP_NS = 10_000.0;
  localparam real INPUT_PHASE_NS = 3_000.0;

  real  vdd = SUPPLY_V;
  real  vss = 0.0;
  real  vref = SUPPLY_V;
  real  vin = 0.0;
  logic clk = 1'b0;
  logic en;
  logic checking = 1'b1;
  int   falls = 0;
  int   failures = 0;

  always #(HALF_PERIOD_NS) clk = ~clk;

  // sawtooth input, 0 to VREF once every RAMP_NS
  initial begin
    #(INPUT_PHASE_NS);
    forever begin
      vin = vref * ($realtime / RAMP_NS - $floor($realtime / RAMP_NS));
      #(INPUT_STEP_NS);
    end
  end

  always @(posedge en) falls = 0;
  always @(negedge clk) if (en === 1'b1) falls++;

  function automatic bit code_due();
    return en === 1'b1 && falls >= FIRST_CODE_EDGE
        && (falls - FIRST_CODE_EDGE) % CONVERSION_CLOCKS == 0;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= LISTED_FAILURES)
      $display("# FAIL at %0.1f us: %s", $realtime / 1000.0, message);
  endtask

  // the same stimulus for each comparator offset
  for (genvar channel = 0; channel < CHANNELS; channel++) begin : lane
    localparam real OFFSET_V = (channel == 0) ? 0.0 : (channel == 1) ? 4e-3 : -4e-3;

    logic       cmp_clkb, smp_clkb, hiz, drdy, cmp;
    logic [7:0] code, dout;
    real        sampled;
    int         codes = 0;
    int         drdy_rises = 0;
    bit         drdy_seen = 1'b0;

    sar_ctrl u_sar_ctrl (
        .clk(clk), .en(en), .cmp(cmp),
        .cmp_clkb(cmp_clkb), .smp_clkb(smp_clkb), .hiz(hiz),
        .code(code), .dout(dout), .drdy(drdy)
    );

    pitch_lift_model #(.OFFSET_V(OFFSET_V), .SEED(channel + 1)) u_model (
        .VDD(vdd), .VSS(vss), .VREF(vref), .VIN(vin),
        .EN(en), .CMP_CLKB(cmp_clkb), .SMP_CLKB(smp_clkb), .HIZ(hiz),
        .B7(code[7]), .B6(code[6]), .B5(code[5]), .B4(code[4]),
        .B3(code[3]), .B2(code[2]), .B1(code[1]), .B0(code[0]),
        .CMP(cmp)
    );

    always @(posedge smp_clkb) sampled = vin;
    always @(posedge drdy) drdy_rises++;

    // the drivers must be released while the sampling switches are closed
    always @(smp_clkb or hiz) begin
      #0.01;
      if (smp_clkb === 1'b0 && hiz !== 1'b1)
        fail($sformatf("offset %0.1f mV: SMP_CLKB low with HIZ %b", OFFSET_V * 1e3, hiz));
    end

    // drdy on exactly the due edges, one clock long, with a code that fits the held input
    always @(negedge clk) begin
      bit   due;
      real  referred;
      int   expected;
      int   slack;
      due = code_due();
      #1;
      if (checking) begin
        if (drdy !== due)
          fail($sformatf("offset %0.1f mV: DRDY %b on falling edge %0d after EN rose, expected %b",
                         OFFSET_V * 1e3, drdy, falls, due));
        if (drdy_rises != ((drdy === 1'b1 && !drdy_seen) ? 1 : 0))
          fail($sformatf("offset %0.1f mV: DRDY rose %0d times in one clock", OFFSET_V * 1e3,
                         drdy_rises));
        if (due && drdy === 1'b1) begin
          codes++;
          referred = (sampled - OFFSET_V / u_model.PLATE_GAIN) / LSB_V;
          expected = (referred < 0.0) ? 0 : (referred >= 256.0) ? 255 : $rtoi($floor(referred));
          slack = (referred - $floor(referred) < EDGE_LSB || $ceil(referred) - referred < EDGE_LSB)
              ? 1 : 0;
          if ($isunknown(dout) || dout > expected + slack || dout + slack < expected)
            fail($sformatf("offset %0.1f mV: DOUT %0d for %0.6f V, expected %0d", OFFSET_V * 1e3,
                           dout, sampled, expected));
        end
      end
      drdy_seen = (drdy === 1'b1);
      drdy_rises = 0;
    end
  end

  int unsigned random_state;

  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  // registers of a supply ramp with EN high
  task automatic scramble(input int seed);
    random_state = 32'h9e37_79b9 * seed;
    repeat (4) void'(next_random());
    `define SCRAMBLE(LANE) \
      LANE.u_sar_ctrl.en_sync    = next_random(); \
      LANE.u_sar_ctrl.waking     = next_random(); \
      LANE.u_sar_ctrl.wake_count = next_random(); \
      LANE.u_sar_ctrl.cycle      = next_random(); \
      LANE.u_sar_ctrl.smp_en     = next_random(); \
      LANE.u_sar_ctrl.cmp_en     = next_random(); \
      LANE.u_sar_ctrl.hiz        = next_random(); \
      LANE.u_sar_ctrl.code       = next_random(); \
      LANE.u_sar_ctrl.dout       = next_random(); \
      LANE.u_sar_ctrl.drdy       = next_random();
    `SCRAMBLE(lane[0])
    `SCRAMBLE(lane[1])
    `SCRAMBLE(lane[2])
    `undef SCRAMBLE
  endtask

  // EN changes halfway through a clock phase, never at an edge
  task automatic enable_after(input int clocks);
    repeat (clocks) @(negedge clk);
    #(HALF_PERIOD_NS / 2.0);
    en = 1'b1;
  endtask

  task automatic run_conversions(input int conversions);
    wait (falls == FIRST_CODE_EDGE + conversions * CONVERSION_CLOCKS);
  endtask

  // EN falls 40 us into the next cycle of that number, with CLK high and a decision pending
  task automatic cut_in_cycle(input int cycle);
    int first = FIRST_CODE_EDGE - 10 + cycle;
    int target;
    target = first + CONVERSION_CLOCKS * ((falls - first) / CONVERSION_CLOCKS + 1);
    wait (falls == target);
    #40_000;
    en = 1'b0;
    enable_after(3);
    run_conversions(2);
  endtask

  initial begin
    #10;
    en = 1'b0;
    enable_after(3);

    // slow ramp over the whole input range
    run_conversions(RAMP_CONVERSIONS);
    for (int cycle = 7; cycle <= 9; cycle++) cut_in_cycle(cycle);

    // random start, one EN pulse, then conversions and a cut
    for (int seed = 1; seed <= START_SEEDS; seed++) begin
      @(posedge clk);
      checking = 1'b0;
      scramble(seed);
      repeat (1 + seed % 7 * 3) @(negedge clk);
      #(HALF_PERIOD_NS + HALF_PERIOD_NS / 2.0);
      en = 1'b0;
      checking = 1'b1;
      enable_after(1);
      run_conversions(START_CONVERSIONS);
      cut_in_cycle(7 + seed % 3);
    end

    $display("# codes checked: %0d at %0.1f mV, %0d at %0.1f mV, %0d at %0.1f mV offset",
             lane[0].codes, lane[0].OFFSET_V * 1e3, lane[1].codes, lane[1].OFFSET_V * 1e3,
             lane[2].codes, lane[2].OFFSET_V * 1e3);
    if (lane[0].codes < RAMP_CONVERSIONS || lane[1].codes < RAMP_CONVERSIONS
        || lane[2].codes < RAMP_CONVERSIONS)
      fail("fewer codes checked than the ramp holds");
    if (failures > LISTED_FAILURES)
      $display("# %0d more failures not listed", failures - LISTED_FAILURES);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
