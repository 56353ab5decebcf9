// The byte parity of tests/cases/parity_tree.v behind a register, which no cell of the mapping check's
// libraries implements.
module parity_register (
  input        clock,
  input  [7:0] data,
  output reg   parity
);

  always @(posedge clock)
    parity <= ^data;

endmodule
