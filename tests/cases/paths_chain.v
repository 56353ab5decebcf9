// Timed-path design of INVx1 alone for the committed INVx1 sample. The second inverter's output also
// drives a branch, so the path has an off-path receiver, and both ends are output ports with set_load.
module paths_chain (a, y, branch);
  input a;
  output y, branch;
  wire n1, n2, n3;

  INVx1_ASAP7_75t_R first (.A(a), .Y(n1));
  INVx1_ASAP7_75t_R second (.A(n1), .Y(n2));
  INVx1_ASAP7_75t_R third (.A(n2), .Y(n3));
  INVx1_ASAP7_75t_R last (.A(n3), .Y(y));
  INVx1_ASAP7_75t_R side (.A(n2), .Y(branch));
endmodule
