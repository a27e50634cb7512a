`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real HALF_PERIOD_NS = 31_250.0;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp = 1'bx;
  logic       cmp_clkb, smp_clkb, hiz, drdy;
  logic [7:0] code, dout;
  logic       running = 1'b0;
  int         unknown_outputs = 0;
  int         checks = 0;

  sar_ctrl dut (.*);

  always begin
    wait (running);
    #(HALF_PERIOD_NS) clk = ~clk;
  end

  // one count for every output bit that is x or z
  task automatic check_outputs(input string when);
    logic [19:0] outputs;
    outputs = {cmp_clkb, smp_clkb, hiz, code, dout, drdy};
    checks++;
    for (int index = 0; index < $bits(outputs); index++) begin
      if ($isunknown(outputs[index])) unknown_outputs++;
    end
    if ($isunknown(outputs))
      $display("# %s: cmp_clkb=%b smp_clkb=%b hiz=%b code=%b dout=%b drdy=%b", when, cmp_clkb,
               smp_clkb, hiz, code, dout, drdy);
  endtask

  initial begin
    // en starts unknown, like every register, and is then driven low
    #10;
    en = 1'b0;

    #1000;
    check_outputs("clk held low");
    clk = 1'b1;
    #1000;
    check_outputs("clk held high");
    clk = 1'b0;
    #1000;
    check_outputs("clk low again");

    running = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #(HALF_PERIOD_NS / 2.0);
      check_outputs("clk running, high");
      @(negedge clk);
      #(HALF_PERIOD_NS / 2.0);
      check_outputs("clk running, low");
    end

    $display("# %0d checks of 20 output bits with en low", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
