// Parity of a byte and of its low nibble, the RTL that the mapping check maps onto each written library.
module parity_tree (
  input  [7:0] data,
  output       parity,
  output       low
);

  assign low = ^data[3:0];
  assign parity = low ^ (^data[7:4]);

endmodule
