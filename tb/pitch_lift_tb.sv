`timescale 1ns / 1ps

module pitch_lift_tb;

  localparam real HALF_PERIOD_NS = 31_250.0;
  localparam real CLOCK_NS = 2.0 * HALF_PERIOD_NS;
  localparam real SUPPLY_V = 1.0;
  localparam real LSB_V = SUPPLY_V / 256.0;

  // falling CLK edges counted from EN rising: 2 synchroniser edges and 5 wake-up clocks,
  // then the last wake-up cycle 15 (edges 7 to 8) and cycle 0 (edges 8 to 9)
  localparam int VCM_PHASE = 7;
  localparam int SAMPLE_PHASE = 8;
  localparam int SAMPLE_EDGE = 9;
  localparam int FIRST_BIT_PHASE = 10;
  localparam int BITS = 8;
  localparam int CODE_EDGE = 19;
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

  // state of the high phase in progress, taken as CLK rises
  bit   high_en = 1'b0;
  bit   high_checking = 1'b0;
  int   high_falls = 0;

  // input at the last sampling edge that the sequence was due to make
  real  due_vin = 0.0;
  int   due_vin_edge = -1;

  event clock_fell;

  always #(HALF_PERIOD_NS) clk = ~clk;

  // sawtooth input, 0 to VREF once every RAMP_NS
  initial begin
    #(INPUT_PHASE_NS);
    forever begin
      vin = vref * ($realtime / RAMP_NS - $floor($realtime / RAMP_NS));
      #(INPUT_STEP_NS);
    end
  end

  // edge count, due samples
  always @(posedge en) falls = 0;

  always @(posedge clk) begin
    high_en = (en === 1'b1);
    high_checking = checking;
    high_falls = falls;
  end

  always @(negedge clk) begin
    if (en === 1'b1) begin
      falls++;
      if (falls >= SAMPLE_EDGE && (falls - SAMPLE_EDGE) % CONVERSION_CLOCKS == 0) begin
        due_vin = vin;
        due_vin_edge = falls;
      end
    end
    ->clock_fell;
  end

  function automatic bit code_due();
    return en === 1'b1 && falls >= CODE_EDGE && (falls - CODE_EDGE) % CONVERSION_CLOCKS == 0;
  endfunction

  // booster pulses due in the high phase that follows falling edge number phase
  function automatic int smp_pulses_due(input int phase);
    return (phase == VCM_PHASE
            || (phase >= SAMPLE_PHASE && (phase - SAMPLE_PHASE) % CONVERSION_CLOCKS == 0)) ? 1 : 0;
  endfunction

  function automatic int cmp_pulses_due(input int phase);
    return (phase >= FIRST_BIT_PHASE && (phase - FIRST_BIT_PHASE) % CONVERSION_CLOCKS < BITS) ? 1 : 0;
  endfunction

  function automatic string phase_name(input bit enabled, input int phase);
    if (!enabled) return "a clock with EN low";
    if (phase < VCM_PHASE) return $sformatf("wake-up clock %0d", phase);
    if (phase == VCM_PHASE) return "the last wake-up cycle";
    return $sformatf("cycle %0d", (phase - SAMPLE_PHASE) % CONVERSION_CLOCKS);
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
    int         codes = 0;
    int         drdy_rises = 0;
    bit         drdy_seen = 1'b0;
    int         smp_pulses = 0;
    int         cmp_pulses = 0;
    int         smp_checked = 0;
    int         cmp_checked = 0;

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

    always @(posedge drdy) drdy_rises++;

    // booster pulses begin as CLK rises
    always @(negedge smp_clkb) begin
      smp_pulses++;
      if (checking && clk !== 1'b1)
        fail($sformatf("offset %0.1f mV: SMP_CLKB fell with CLK %b", OFFSET_V * 1e3, clk));
    end

    always @(negedge cmp_clkb) begin
      cmp_pulses++;
      if (checking && clk !== 1'b1)
        fail($sformatf("offset %0.1f mV: CMP_CLKB fell with CLK %b", OFFSET_V * 1e3, clk));
    end

    // the drivers must be released while the sampling switches are closed
    always @(smp_clkb or hiz) begin
      #0.01;
      if (smp_clkb === 1'b0 && hiz !== 1'b1)
        fail($sformatf("offset %0.1f mV: SMP_CLKB low with HIZ %b", OFFSET_V * 1e3, hiz));
    end

    always @(clock_fell) begin
      bit  due;
      int  smp_due;
      int  cmp_due;
      real referred;
      int  expected;
      int  slack;

      // booster pulses of the high phase that just ended
      smp_due = high_en ? smp_pulses_due(high_falls) : 0;
      cmp_due = high_en ? cmp_pulses_due(high_falls) : 0;
      if (high_checking && checking) begin
        if (smp_pulses != smp_due)
          fail($sformatf("offset %0.1f mV: %0d SMP_CLKB pulses in %s, expected %0d", OFFSET_V * 1e3,
                         smp_pulses, phase_name(high_en, high_falls), smp_due));
        if (cmp_pulses != cmp_due)
          fail($sformatf("offset %0.1f mV: %0d CMP_CLKB pulses in %s, expected %0d", OFFSET_V * 1e3,
                         cmp_pulses, phase_name(high_en, high_falls), cmp_due));
        smp_checked += smp_pulses;
        cmp_checked += cmp_pulses;
      end
      smp_pulses = 0;
      cmp_pulses = 0;

      // drdy on exactly the due edges, one clock long, with the code of the due sample
      due = code_due();
      #1;
      if (checking) begin
        if (drdy !== due)
          fail($sformatf("offset %0.1f mV: DRDY %b on falling edge %0d after EN rose, expected %b",
                         OFFSET_V * 1e3, drdy, falls, due));
        if (drdy_rises != ((drdy === 1'b1 && !drdy_seen) ? 1 : 0))
          fail($sformatf("offset %0.1f mV: DRDY rose %0d times in one clock", OFFSET_V * 1e3,
                         drdy_rises));
        if (due && due_vin_edge != falls - (CODE_EDGE - SAMPLE_EDGE))
          fail($sformatf("offset %0.1f mV: no due sample for the code on falling edge %0d",
                         OFFSET_V * 1e3, falls));
        else if (due && drdy === 1'b1) begin
          codes++;
          referred = (due_vin - OFFSET_V / u_model.PLATE_GAIN) / LSB_V;
          expected = (referred < 0.0) ? 0 : (referred >= 256.0) ? 255 : $rtoi($floor(referred));
          slack = (referred - $floor(referred) < EDGE_LSB || $ceil(referred) - referred < EDGE_LSB)
              ? 1 : 0;
          if ($isunknown(dout) || dout > expected + slack || dout + slack < expected)
            fail($sformatf("offset %0.1f mV: DOUT %0d for %0.6f V, expected %0d", OFFSET_V * 1e3,
                           dout, due_vin, expected));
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
    wait (falls == CODE_EDGE + conversions * CONVERSION_CLOCKS);
  endtask

  // EN falls 40 us into the next cycle of that number, with CLK high and a decision pending
  task automatic cut_in_cycle(input int cycle);
    int first = SAMPLE_PHASE + cycle;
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
    for (int cycle = 7; cycle <= 10; cycle++) cut_in_cycle(cycle);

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
      cut_in_cycle(7 + seed % 4);
    end

    $display("# codes checked: %0d at %0.1f mV, %0d at %0.1f mV, %0d at %0.1f mV offset",
             lane[0].codes, lane[0].OFFSET_V * 1e3, lane[1].codes, lane[1].OFFSET_V * 1e3,
             lane[2].codes, lane[2].OFFSET_V * 1e3);
    $display("# booster pulses checked: SMP_CLKB %0d, %0d, %0d and CMP_CLKB %0d, %0d, %0d",
             lane[0].smp_checked, lane[1].smp_checked, lane[2].smp_checked,
             lane[0].cmp_checked, lane[1].cmp_checked, lane[2].cmp_checked);
    if (lane[0].codes < RAMP_CONVERSIONS || lane[1].codes < RAMP_CONVERSIONS
        || lane[2].codes < RAMP_CONVERSIONS)
      fail("fewer codes checked than the ramp holds");
    if (lane[0].smp_checked < RAMP_CONVERSIONS || lane[1].smp_checked < RAMP_CONVERSIONS
        || lane[2].smp_checked < RAMP_CONVERSIONS || lane[0].cmp_checked < BITS * RAMP_CONVERSIONS
        || lane[1].cmp_checked < BITS * RAMP_CONVERSIONS || lane[2].cmp_checked < BITS * RAMP_CONVERSIONS)
      fail("fewer booster pulses checked than the ramp holds");
    if (failures > LISTED_FAILURES)
      $display("# %0d more failures not listed", failures - LISTED_FAILURES);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
