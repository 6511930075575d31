// Eight alternating NAND and NOR stages from a to y with a NAND tap on every stage.
module chain (a, e, f, y, t);
  input a;
  input [7:0] e;  // side inputs of the path stages
  input [7:0] f;  // side inputs of the taps
  output y;
  output [7:0] t;

  wire [8:0] x;  // path nets

  assign x[0] = a;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : stage
      if (i % 2 == 0) begin : nand_stage
        assign x[i+1] = ~(x[i] & e[i]);
      end else begin : nor_stage
        assign x[i+1] = ~(x[i] | e[i]);
      end
      assign t[i] = ~(x[i+1] & f[i]);
    end
  endgenerate

  assign y = x[8];
endmodule
