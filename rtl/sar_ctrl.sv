module sar_ctrl #(
    parameter int WAKE_CYCLES = 5
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic       cmp_clkb,
    output logic       smp_clkb,
    output logic       hiz,
    output logic [7:0] code,
    output logic [7:0] dout,
    output logic       drdy
);

  localparam logic [3:0] LAST_CYCLE = 4'd15;

  logic [1:0] en_sync;
  logic       rst_n;
  logic       waking;
  logic [2:0] wake_count;
  logic [3:0] cycle;
  logic       smp_en;
  logic       cmp_en;
  logic [2:0] bit_index;

  // enable synchroniser, asserted at once, released after two falling edges
  always_ff @(negedge clk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};
  end

  assign rst_n = en_sync[1];

  // cycle 2 decides bit 7, cycle 9 bit 0
  assign bit_index = 3'(4'd9 - cycle);

  // sequence
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      waking     <= 1'b1;
      wake_count <= '0;
      cycle      <= '0;
      smp_en     <= 1'b0;
      cmp_en     <= 1'b0;
      hiz        <= 1'b0;
      code       <= '0;
      dout       <= '0;
      drdy       <= 1'b0;
    end else if (waking) begin
      // the wait ends in a cycle 15 that samples once with the drivers released
      if (wake_count >= 3'(WAKE_CYCLES - 1)) begin
        waking <= 1'b0;
        cycle  <= LAST_CYCLE;
        hiz    <= 1'b1;
        smp_en <= 1'b1;
      end else begin
        wake_count <= wake_count + 3'd1;
      end
    end else begin
      cycle <= cycle + 4'd1;
      drdy  <= 1'b0;

      case (cycle)
        4'd0: smp_en <= 1'b0;

        4'd1: begin
          hiz    <= 1'b0;
          code   <= 8'b1000_0000;
          cmp_en <= 1'b1;
        end

        4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8: begin
          code[bit_index]        <= cmp;
          code[bit_index - 3'd1] <= 1'b1;
        end

        4'd9: begin
          code[0] <= cmp;
          cmp_en  <= 1'b0;
        end

        // cmp is asynchronous, so only the code bit takes it and dout follows a cycle later
        4'd10: begin
          dout <= code;
          drdy <= 1'b1;
        end

        LAST_CYCLE: begin
          hiz    <= 1'b1;
          smp_en <= 1'b1;
          code   <= '0;
        end

        default: ;
      endcase
    end
  end

  // booster clocks, active low while CLK is high in their cycles
  // enables change only while CLK is low, so the gating is free of glitches
  assign cmp_clkb = ~(clk & cmp_en);
  assign smp_clkb = ~(clk & smp_en & hiz);

endmodule
