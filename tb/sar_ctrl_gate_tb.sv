`timescale 1ns / 1ps

module sar_ctrl_gate_tb;

  logic       clk = 1'b0;
  logic       en = 1'bx;
  logic       cmp = 1'b0;
  logic       cmp_clkb, smp_clkb, hiz, drdy;
  logic [7:0] code, dout;

  sar_ctrl dut (.*);

  // events: time in ns, signal (0 clk, 1 en, 2 cmp, 3 sample), value
  initial begin
    string path;
    int    events;
    int    samples;
    int    signal;
    int    value;
    real   moment;

    if (!$value$plusargs("events=%s", path)) $fatal(1, "no +events=FILE");
    events = $fopen(path, "r");
    if (events == 0) $fatal(1, "cannot read %s", path);
    if (!$value$plusargs("samples=%s", path)) $fatal(1, "no +samples=FILE");
    samples = $fopen(path, "w");
    if (samples == 0) $fatal(1, "cannot write %s", path);

    while ($fscanf(events, "%f %d %d\n", moment, signal, value) == 3) begin
      if (moment < $realtime) $fatal(1, "event at %0.3f ns after %0.3f ns", moment, $realtime);
      #(moment - $realtime);
      case (signal)
        0: clk = value[0];
        1: en = value[0];
        2: cmp = value[0];
        3: $fdisplay(samples, "%0.3f %b%b%b%b%b%b", $realtime, cmp_clkb, smp_clkb, hiz, code, dout, drdy);
        default: $fatal(1, "unknown signal %0d at %0.3f ns", signal, moment);
      endcase
    end
    if (!$feof(events)) $fatal(1, "unread line in %s", path);
    $fdisplay(samples, "end");
    $fclose(samples);
    $finish;
  end

endmodule
