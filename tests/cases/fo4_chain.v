// An INVx1 chain at a fanout of four for the timed-path check on the sample libraries. Each of the eight
// stages drives the next stage, or the output port, and three more INVx1. Each of those drives one INVx1
// whose output is left open, so every net on the path carries receivers whose own outputs switch within
// its edge.
module fo4_chain (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7;
  wire m1_1, o1_1, m1_2, o1_2, m1_3, o1_3;
  wire m2_1, o2_1, m2_2, o2_2, m2_3, o2_3;
  wire m3_1, o3_1, m3_2, o3_2, m3_3, o3_3;
  wire m4_1, o4_1, m4_2, o4_2, m4_3, o4_3;
  wire m5_1, o5_1, m5_2, o5_2, m5_3, o5_3;
  wire m6_1, o6_1, m6_2, o6_2, m6_3, o6_3;
  wire m7_1, o7_1, m7_2, o7_2, m7_3, o7_3;
  wire m8_1, o8_1, m8_2, o8_2, m8_3, o8_3;

  INVx1_ASAP7_75t_R stage1 (.A(a), .Y(n1));
  INVx1_ASAP7_75t_R fan1_1 (.A(n1), .Y(m1_1));
  INVx1_ASAP7_75t_R fan1_2 (.A(n1), .Y(m1_2));
  INVx1_ASAP7_75t_R fan1_3 (.A(n1), .Y(m1_3));
  INVx1_ASAP7_75t_R tail1_1 (.A(m1_1), .Y(o1_1));
  INVx1_ASAP7_75t_R tail1_2 (.A(m1_2), .Y(o1_2));
  INVx1_ASAP7_75t_R tail1_3 (.A(m1_3), .Y(o1_3));

  INVx1_ASAP7_75t_R stage2 (.A(n1), .Y(n2));
  INVx1_ASAP7_75t_R fan2_1 (.A(n2), .Y(m2_1));
  INVx1_ASAP7_75t_R fan2_2 (.A(n2), .Y(m2_2));
  INVx1_ASAP7_75t_R fan2_3 (.A(n2), .Y(m2_3));
  INVx1_ASAP7_75t_R tail2_1 (.A(m2_1), .Y(o2_1));
  INVx1_ASAP7_75t_R tail2_2 (.A(m2_2), .Y(o2_2));
  INVx1_ASAP7_75t_R tail2_3 (.A(m2_3), .Y(o2_3));

  INVx1_ASAP7_75t_R stage3 (.A(n2), .Y(n3));
  INVx1_ASAP7_75t_R fan3_1 (.A(n3), .Y(m3_1));
  INVx1_ASAP7_75t_R fan3_2 (.A(n3), .Y(m3_2));
  INVx1_ASAP7_75t_R fan3_3 (.A(n3), .Y(m3_3));
  INVx1_ASAP7_75t_R tail3_1 (.A(m3_1), .Y(o3_1));
  INVx1_ASAP7_75t_R tail3_2 (.A(m3_2), .Y(o3_2));
  INVx1_ASAP7_75t_R tail3_3 (.A(m3_3), .Y(o3_3));

  INVx1_ASAP7_75t_R stage4 (.A(n3), .Y(n4));
  INVx1_ASAP7_75t_R fan4_1 (.A(n4), .Y(m4_1));
  INVx1_ASAP7_75t_R fan4_2 (.A(n4), .Y(m4_2));
  INVx1_ASAP7_75t_R fan4_3 (.A(n4), .Y(m4_3));
  INVx1_ASAP7_75t_R tail4_1 (.A(m4_1), .Y(o4_1));
  INVx1_ASAP7_75t_R tail4_2 (.A(m4_2), .Y(o4_2));
  INVx1_ASAP7_75t_R tail4_3 (.A(m4_3), .Y(o4_3));

  INVx1_ASAP7_75t_R stage5 (.A(n4), .Y(n5));
  INVx1_ASAP7_75t_R fan5_1 (.A(n5), .Y(m5_1));
  INVx1_ASAP7_75t_R fan5_2 (.A(n5), .Y(m5_2));
  INVx1_ASAP7_75t_R fan5_3 (.A(n5), .Y(m5_3));
  INVx1_ASAP7_75t_R tail5_1 (.A(m5_1), .Y(o5_1));
  INVx1_ASAP7_75t_R tail5_2 (.A(m5_2), .Y(o5_2));
  INVx1_ASAP7_75t_R tail5_3 (.A(m5_3), .Y(o5_3));

  INVx1_ASAP7_75t_R stage6 (.A(n5), .Y(n6));
  INVx1_ASAP7_75t_R fan6_1 (.A(n6), .Y(m6_1));
  INVx1_ASAP7_75t_R fan6_2 (.A(n6), .Y(m6_2));
  INVx1_ASAP7_75t_R fan6_3 (.A(n6), .Y(m6_3));
  INVx1_ASAP7_75t_R tail6_1 (.A(m6_1), .Y(o6_1));
  INVx1_ASAP7_75t_R tail6_2 (.A(m6_2), .Y(o6_2));
  INVx1_ASAP7_75t_R tail6_3 (.A(m6_3), .Y(o6_3));

  INVx1_ASAP7_75t_R stage7 (.A(n6), .Y(n7));
  INVx1_ASAP7_75t_R fan7_1 (.A(n7), .Y(m7_1));
  INVx1_ASAP7_75t_R fan7_2 (.A(n7), .Y(m7_2));
  INVx1_ASAP7_75t_R fan7_3 (.A(n7), .Y(m7_3));
  INVx1_ASAP7_75t_R tail7_1 (.A(m7_1), .Y(o7_1));
  INVx1_ASAP7_75t_R tail7_2 (.A(m7_2), .Y(o7_2));
  INVx1_ASAP7_75t_R tail7_3 (.A(m7_3), .Y(o7_3));

  INVx1_ASAP7_75t_R stage8 (.A(n7), .Y(y));
  INVx1_ASAP7_75t_R fan8_1 (.A(y), .Y(m8_1));
  INVx1_ASAP7_75t_R fan8_2 (.A(y), .Y(m8_2));
  INVx1_ASAP7_75t_R fan8_3 (.A(y), .Y(m8_3));
  INVx1_ASAP7_75t_R tail8_1 (.A(m8_1), .Y(o8_1));
  INVx1_ASAP7_75t_R tail8_2 (.A(m8_2), .Y(o8_2));
  INVx1_ASAP7_75t_R tail8_3 (.A(m8_3), .Y(o8_3));
endmodule
