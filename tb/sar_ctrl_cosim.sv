// vlnggen reorders separate ports, so d_cosim sees one input and one output vector
module sar_ctrl_cosim (
    input  logic [2:0]  in_bits,
    output logic [19:0] out_bits
);

  logic       cmp_clkb, smp_clkb, hiz, drdy;
  logic [7:0] code, dout;

  sar_ctrl u_sar_ctrl (
      .clk     (in_bits[0]),
      .en      (in_bits[1]),
      .cmp     (in_bits[2]),
      .cmp_clkb(cmp_clkb),
      .smp_clkb(smp_clkb),
      .hiz     (hiz),
      .code    (code),
      .dout    (dout),
      .drdy    (drdy)
  );

  assign out_bits = {cmp_clkb, smp_clkb, hiz, code, dout, drdy};

  // each code on the log as it is published, flushed at once, so that a bench can read
  // the codes while the transient runs; the outputs above do not depend on it
  always @(posedge drdy) begin
    $display("sar_ctrl dout %0d", dout);
    $fflush;
  end

endmodule
