// Timed-path design with every cell of the catalogue. Three FAx1 ripple their carry through INVx1, as
// ASAP7 adders pass the inverted carry CON, so the worst paths run from the first adder's inputs through
// the carry chain, the last sum, XNOR2xp5 and AOI221xp5 into the inverter taper.
module paths_cells (a0, b0, a1, b1, a2, b2, cin, d, e, f, g, s0, s1, z, y, yn, w, m);
  input a0, b0, a1, b1, a2, b2, cin, d, e, f, g;
  output s0, s1, z, y, yn, w, m;
  wire con0, con1, con2, c1, c2, sn2, p, q, r, t, u;

  FAx1_ASAP7_75t_R fa0 (.A(a0), .B(b0), .CI(cin), .CON(con0), .SN(s0));
  INVx1_ASAP7_75t_R carry1 (.A(con0), .Y(c1));
  FAx1_ASAP7_75t_R fa1 (.A(a1), .B(b1), .CI(c1), .CON(con1), .SN(s1));
  INVx1_ASAP7_75t_R carry2 (.A(con1), .Y(c2));
  FAx1_ASAP7_75t_R fa2 (.A(a2), .B(b2), .CI(c2), .CON(con2), .SN(sn2));
  INVx1_ASAP7_75t_R carry3 (.A(con2), .Y(z));
  XNOR2xp5_ASAP7_75t_R parity (.A(sn2), .B(s0), .Y(p));
  AOI221xp5_ASAP7_75t_R select (.A1(p), .A2(d), .B1(s0), .B2(e), .C(f), .Y(q));
  INVx2_ASAP7_75t_R taper1 (.A(q), .Y(r));
  INVx4_ASAP7_75t_R taper2 (.A(r), .Y(t));
  INVx8_ASAP7_75t_R taper3 (.A(t), .Y(u));
  BUFx4f_ASAP7_75t_R drive (.A(u), .Y(y));
  INVx4_ASAP7_75t_R invert (.A(u), .Y(yn));
  INVx4_ASAP7_75t_R invert2 (.A(u), .Y(w));
  MAJx2_ASAP7_75t_R vote (.A(c2), .B(u), .C(g), .Y(m));
endmodule
