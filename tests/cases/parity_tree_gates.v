// The parity tree of tests/cases/parity_tree.v written out as XNOR2xp5 and INVx1 instances, since ABC maps no design
// onto these two cells alone, for the SDF check on the sample libraries.
module parity_tree (data, parity, low);
  input [7:0] data;
  output parity, low;
  wire same_01, same_23, same_45, same_67, even_low, even_high, even;

  XNOR2xp5_ASAP7_75t_R x01 (.A(data[0]), .B(data[1]), .Y(same_01));
  XNOR2xp5_ASAP7_75t_R x23 (.A(data[2]), .B(data[3]), .Y(same_23));
  XNOR2xp5_ASAP7_75t_R x45 (.A(data[4]), .B(data[5]), .Y(same_45));
  XNOR2xp5_ASAP7_75t_R x67 (.A(data[6]), .B(data[7]), .Y(same_67));
  XNOR2xp5_ASAP7_75t_R xlow (.A(same_01), .B(same_23), .Y(even_low));
  XNOR2xp5_ASAP7_75t_R xhigh (.A(same_45), .B(same_67), .Y(even_high));
  XNOR2xp5_ASAP7_75t_R xall (.A(even_low), .B(even_high), .Y(even));
  INVx1_ASAP7_75t_R ilow (.A(even_low), .Y(low));
  INVx1_ASAP7_75t_R iall (.A(even), .Y(parity));
endmodule
