// XOR2xp5 B to Y, FAx1 A to CON into the CI of a second FAx1, whose CON drives one CI
module chain2 (in, s2_a, s2_c, s3_a, s4_b, s4_ci, s5_a, s5_b, r1_a, r1_b, r3_a, out);
  input in, s2_a, s2_c, s3_a, s4_b, s4_ci, s5_a, s5_b, r1_a, r1_b, r3_a;
  output out;
  wire n1, n2, n3, n4, n5, c5;
  wire o1, o2, o3, o4, o5, o6;

  BUFx4_ASAP7_75t_R u1 (.A(in), .Y(n1));
  NAND3xp33_ASAP7_75t_L u2 (.A(s2_a), .B(n1), .C(s2_c), .Y(n2));
  XOR2xp5_ASAP7_75t_SL u3 (.A(s3_a), .B(n2), .Y(n3));
  FAx1_ASAP7_75t_R u4 (.A(n3), .B(s4_b), .CI(s4_ci), .CON(n4), .SN(o1));
  FAx1_ASAP7_75t_L u5 (.A(s5_a), .B(s5_b), .CI(n4), .CON(c5), .SN(n5));
  INVx8_ASAP7_75t_SL u6 (.A(n5), .Y(out));

  FAx1_ASAP7_75t_R r1 (.A(r1_a), .B(r1_b), .CI(c5), .CON(o2), .SN(o3));
  INVx8_ASAP7_75t_L r2 (.A(n1), .Y(o4));
  NAND2xp33_ASAP7_75t_L r3 (.A(r3_a), .B(n3), .Y(o5));
endmodule
