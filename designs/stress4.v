// stress: FAx1 B to SN with CON open, where the default group carries CON at one CI input; the first draft of chain4
module stress4 (in, s1_b, s1_c, s2_a1, s2_a2, s2_b1, s2_b2, s2_c2, s3_a, s4_a, s4_ci, r1_b, r2_b, r2_ci, r3_b, r3_c, out);
  input in, s1_b, s1_c, s2_a1, s2_a2, s2_b1, s2_b2, s2_c2, s3_a, s4_a, s4_ci, r1_b, r2_b, r2_ci, r3_b, r3_c;
  output out;
  wire n1, n2, n3, n4, n5;
  wire o1, o2, o3, o4, o5;

  NAND3xp33_ASAP7_75t_R u1 (.A(in), .B(s1_b), .C(s1_c), .Y(n1));
  AOI222xp33_ASAP7_75t_L u2 (.A1(s2_a1), .A2(s2_a2), .B1(s2_b1), .B2(s2_b2), .C1(n1), .C2(s2_c2), .Y(n2));
  NAND2xp33_ASAP7_75t_SL u3 (.A(s3_a), .B(n2), .Y(n3));
  FAx1_ASAP7_75t_SL u4 (.A(s4_a), .B(n3), .CI(s4_ci), .CON(o1), .SN(n4));
  BUFx4_ASAP7_75t_R u5 (.A(n4), .Y(n5));
  INVx8_ASAP7_75t_L u6 (.A(n5), .Y(out));

  XOR2xp5_ASAP7_75t_R r1 (.A(n4), .B(r1_b), .Y(o2));
  FAx1_ASAP7_75t_L r2 (.A(n5), .B(r2_b), .CI(r2_ci), .CON(o3), .SN(o4));
  NAND3xp33_ASAP7_75t_SL r3 (.A(n5), .B(r3_b), .C(r3_c), .Y(o5));
endmodule
