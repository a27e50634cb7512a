`timescale 1ns / 1ps

module model_law_tb #(
    parameter real OFFSET_V       = 0.0,
    parameter real DECISION_T0_S  = 15e-6,
    parameter real DECISION_TAU_S = 0.0,
    parameter real PLATE_GAIN     = 1.0
);

  localparam real HALF_PERIOD_NS = 31_250.0;
  localparam real PRESET_V = 0.05;

  real  vdd = 1.0;
  real  vss = 0.0;
  real  vref = 1.0;
  real  vin = 0.5;
  logic en = 1'b0;
  logic cmp_clkb = 1'b1;
  logic smp_clkb = 1'b1;
  logic hiz = 1'b1;
  logic [7:0] code = 8'b1000_0000;
  logic cmp;

  real  levels[$];
  real  value;
  int   file;
  string path;
  realtime edge_time;
  realtime change_time;

  pitch_lift_model #(
      .OFFSET_V(OFFSET_V), .DECISION_T0_S(DECISION_T0_S), .DECISION_TAU_S(DECISION_TAU_S),
      .WAKEUP_S(1e-6), .PLATE_GAIN(PLATE_GAIN)
  ) u_model (
      .VDD(vdd), .VSS(vss), .VREF(vref), .VIN(vin),
      .EN(en), .CMP_CLKB(cmp_clkb), .SMP_CLKB(smp_clkb), .HIZ(hiz),
      .B7(code[7]), .B6(code[6]), .B5(code[5]), .B4(code[4]),
      .B3(code[3]), .B2(code[2]), .B1(code[1]), .B0(code[0]),
      .CMP(cmp)
  );

  always @(cmp) change_time = $realtime;

  // sample an input that puts this voltage on the comparator against the trial code of mid-scale
  task automatic apply(input real comparator_v);
    vin = vref / 2 + (comparator_v + OFFSET_V) / PLATE_GAIN;
    hiz = 1'b1;
    #1000 smp_clkb = 1'b0;
    #1000 smp_clkb = 1'b1;
    #1000 hiz = 1'b0;
    #1000;
  endtask

  task automatic boost();
    cmp_clkb = 1'b0;
    edge_time = $realtime;
    #(HALF_PERIOD_NS) cmp_clkb = 1'b1;
    #(HALF_PERIOD_NS);
  endtask

  // each level follows a preset cycle of the other sign, and a decision that never shows is lost
  initial begin
    if (!$value$plusargs("levels=%s", path)) $fatal(1, "no +levels=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    while ($fscanf(file, "%f", value) == 1) levels.push_back(value);
    $fclose(file);
    if (levels.size() == 0) $fatal(1, "no levels in %s", path);

    en = 1'b1;
    #10_000;
    foreach (levels[index]) begin
      apply(levels[index] > 0.0 ? -PRESET_V : PRESET_V);
      boost();
      apply(levels[index]);
      change_time = -1.0;
      boost();
      if (change_time < edge_time)
        $display("decision %g lost cmp %b", levels[index], cmp);
      else
        $display("decision %g %.3f us cmp %b", levels[index], (change_time - edge_time) / 1000.0, cmp);
    end
    $finish;
  end

endmodule
