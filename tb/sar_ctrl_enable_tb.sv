`timescale 1ns / 1ps

module sar_ctrl_enable_tb;

  localparam real HALF_PERIOD_NS = 31250.0;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       cmp = 1'b0;
  logic       cmp_clkb, smp_clkb, hiz, drdy;
  logic [7:0] code, dout;
  int         errors = 0;
  int         drdy_rises = 0;

  sar_ctrl dut (.*);

  always #(HALF_PERIOD_NS) clk = ~clk;
  always @(posedge drdy) drdy_rises++;

  // comparator stand-in: alternate decisions
  always @(negedge clk) cmp <= ~cmp;

  task automatic cut_in_cycle(input int target, input bit late);
    en = 1'b1;
    wait (dut.waking == 1'b0 && dut.cycle == 4'(target));
    @(posedge clk);
    if (late) #(HALF_PERIOD_NS - 100.0);
    else #(HALF_PERIOD_NS / 2.0);
    drdy_rises = 0;
    en = 1'b0;
    repeat (40) @(negedge clk);
    if (drdy_rises != 0) begin
      $display("FAIL en cut in cycle %0d (late=%0d): drdy rose %0d times", target, late, drdy_rises);
      errors++;
    end
    if (hiz !== 1'b0 || code !== 8'd0 || cmp_clkb !== 1'b1 || smp_clkb !== 1'b1) begin
      $display("FAIL en low in cycle %0d: outputs not idle", target);
      errors++;
    end
  endtask

  initial begin
    repeat (3) @(negedge clk);

    // a whole conversion first, so a missing drdy is seen too
    en = 1'b1;
    drdy_rises = 0;
    repeat (40) @(negedge clk);
    if (drdy_rises == 0) begin
      $display("FAIL no drdy in 40 clocks with en high");
      errors++;
    end
    en = 1'b0;
    repeat (3) @(negedge clk);

    for (int cycle = 7; cycle <= 10; cycle++) begin
      cut_in_cycle(cycle, 1'b0);
      cut_in_cycle(cycle, 1'b1);
    end

    $display("enable_cut_failures = %0d", errors);
    $finish;
  end

endmodule
