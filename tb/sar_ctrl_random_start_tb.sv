`timescale 1ns / 1ps

module sar_ctrl_random_start_tb;

  localparam real HALF_PERIOD_NS = 31250.0;
  localparam int TRIALS = 200;
  localparam int SEED = 20261225;
  // first DRDY on the 19th falling edge after EN rises: 2 synchroniser
  // edges, 5 wake-up edges, then the edges that end cycles 15 and 0 to 10
  localparam int FIRST_DRDY_CLOCKS = 19;

  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       cmp = 1'b0;
  logic       cmp_clkb, smp_clkb, hiz, drdy;
  logic [7:0] code, dout;
  logic [7:0] want;
  int         errors = 0;
  int         clocks_since_en = 0;
  int         early_drdy = 0;
  int         seed = SEED;

  sar_ctrl dut (.*);

  always #(HALF_PERIOD_NS) clk = ~clk;

  // comparator stand-in: the bits of the wanted code, bit 7 first, taken by
  // the falling edges that end cycles 2 to 9
  always @(posedge clk) begin
    if (!dut.waking && dut.cycle >= 4'd2 && dut.cycle <= 4'd9)
      cmp <= want[4'd9 - dut.cycle];
    else
      cmp <= $random(seed);
  end

  always @(negedge clk) clocks_since_en++;

  always @(posedge drdy)
    if (en && clocks_since_en < FIRST_DRDY_CLOCKS) early_drdy++;

  // the sampling switches must never close while the drivers hold the plates
  always @(negedge smp_clkb) begin
    if (hiz !== 1'b1) begin
      $display("FAIL sampling clock low with hiz=%b", hiz);
      errors++;
    end
  end

  task automatic random_state();
    dut.en_sync    = $random(seed);
    dut.waking     = $random(seed);
    dut.wake_count = $random(seed);
    dut.cycle      = $random(seed);
    dut.smp_en     = $random(seed);
    dut.cmp_en     = $random(seed);
    dut.hiz        = $random(seed);
    dut.code       = $random(seed);
    dut.dout       = $random(seed);
    dut.drdy       = $random(seed);
  endtask

  initial begin
    for (int trial = 0; trial < TRIALS; trial++) begin
      want = $random(seed);
      en = 1'b1;
      @(posedge clk);
      random_state();
      // a random number of clocks with EN high before the pulse
      repeat ($unsigned($random(seed)) % 20) @(negedge clk);

      // the EN pulse: one clock low, released in the middle of CLK high
      #(HALF_PERIOD_NS / 2.0);
      en = 1'b0;
      #1;
      if (drdy !== 1'b0 || hiz !== 1'b0 || cmp_clkb !== 1'b1 || smp_clkb !== 1'b1) begin
        $display("FAIL trial %0d: outputs not idle with EN low", trial);
        errors++;
      end
      #(2.0 * HALF_PERIOD_NS - 1.0);
      en = 1'b1;
      clocks_since_en = 0;
      early_drdy = 0;

      wait (drdy === 1'b1 || clocks_since_en > FIRST_DRDY_CLOCKS + 2);
      if (early_drdy != 0 || (drdy === 1'b1 && clocks_since_en != FIRST_DRDY_CLOCKS)) begin
        $display("FAIL trial %0d: DRDY after %0d clocks", trial, clocks_since_en);
        errors++;
      end else if (drdy !== 1'b1) begin
        $display("FAIL trial %0d: no DRDY within %0d clocks", trial, clocks_since_en);
        errors++;
      end else if (dout !== want) begin
        $display("FAIL trial %0d: DOUT %02h, decided %02h", trial, dout, want);
        errors++;
      end
      @(negedge clk);
    end
    $display("random_start_trials = %0d", TRIALS);
    $display("random_start_failures = %0d", errors);
    $finish;
  end

endmodule
