// Symbol sequencer that launches b0 and b1 on the rising clock edge for the Velkick macro.
module velkick_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] mode,   // 0 external, 1 de Bruijn, 2 PRBS-7 QPSK, 3 PRBS-7 BPSK
  input  logic       ext_b0,
  input  logic       ext_b1,
  output logic       b0,
  output logic       b1
);

  localparam logic [1:0] MODE_EXTERNAL  = 2'd0;
  localparam logic [1:0] MODE_DE_BRUIJN = 2'd1;
  localparam logic [1:0] MODE_PRBS_QPSK = 2'd2;
  localparam logic [1:0] MODE_PRBS_BPSK = 2'd3;

  // DE BRUIJN SEQUENCE
  // symbols as {b0, b1}; one cycle holds every ordered pair of the four symbols once
  logic [3:0]  index;
  logic [1:0]  pattern;

  always_comb begin
    case (index)
      4'd0:  pattern = 2'b00;
      4'd1:  pattern = 2'b00;
      4'd2:  pattern = 2'b10;
      4'd3:  pattern = 2'b00;
      4'd4:  pattern = 2'b11;
      4'd5:  pattern = 2'b00;
      4'd6:  pattern = 2'b01;
      4'd7:  pattern = 2'b10;
      4'd8:  pattern = 2'b10;
      4'd9:  pattern = 2'b11;
      4'd10: pattern = 2'b10;
      4'd11: pattern = 2'b01;
      4'd12: pattern = 2'b11;
      4'd13: pattern = 2'b11;
      4'd14: pattern = 2'b01;
      default: pattern = 2'b01;
    endcase
  end

  // PRBS-7
  // x^7 + x^6 + 1; QPSK takes two new bits a symbol, BPSK one
  logic [6:0] lfsr;
  logic       next_bit;
  logic       after_bit;

  assign next_bit  = lfsr[6] ^ lfsr[5];
  assign after_bit = lfsr[5] ^ lfsr[4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      index <= '0;
      lfsr  <= 7'h7f;
      b0    <= 1'b0;
      b1    <= 1'b0;
    end else begin
      case (mode)
        MODE_EXTERNAL: begin
          b0 <= ext_b0;
          b1 <= ext_b1;
        end
        MODE_DE_BRUIJN: begin
          b0    <= pattern[1];
          b1    <= pattern[0];
          index <= index + 4'd1;
        end
        MODE_PRBS_QPSK: begin
          b0   <= next_bit;
          b1   <= after_bit;
          lfsr <= {lfsr[4:0], next_bit, after_bit};
        end
        MODE_PRBS_BPSK: begin
          b0   <= next_bit;
          b1   <= next_bit;
          lfsr <= {lfsr[5:0], next_bit};
        end
      endcase
    end
  end

endmodule
