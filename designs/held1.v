// side inputs held at fixed levels: INVx8 into four inputs, FAx1 A to SN with CON into one CI, an INVx8 input at the end
module held1 (in, s3_b, s4_b, s4_c, s5_a2, s5_b1, s5_b2, s5_c1, s5_c2, s6_b, s7_b, s7_ci, r1_b, r2_b, r2_c, r3_b, r4_a, r4_b, out);
  input in, s3_b, s4_b, s4_c, s5_a2, s5_b1, s5_b2, s5_c1, s5_c2, s6_b, s7_b, s7_ci, r1_b, r2_b, r2_c, r3_b, r4_a, r4_b;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, c7;
  wire o1, o2, o3, o4, o5, o6;

  BUFx4_ASAP7_75t_R u1 (.A(in), .Y(n1));
  INVx8_ASAP7_75t_R u2 (.A(n1), .Y(n2));
  NAND2xp33_ASAP7_75t_R u3 (.A(n2), .B(s3_b), .Y(n3));
  NAND3xp33_ASAP7_75t_R u4 (.A(n3), .B(s4_b), .C(s4_c), .Y(n4));
  AOI222xp33_ASAP7_75t_R u5 (.A1(n4), .A2(s5_a2), .B1(s5_b1), .B2(s5_b2), .C1(s5_c1), .C2(s5_c2), .Y(n5));
  XOR2xp5_ASAP7_75t_R u6 (.A(n5), .B(s6_b), .Y(n6));
  FAx1_ASAP7_75t_R u7 (.A(n6), .B(s7_b), .CI(s7_ci), .CON(c7), .SN(n7));
  INVx8_ASAP7_75t_R u8 (.A(n7), .Y(out));

  NAND2xp33_ASAP7_75t_R r1 (.A(n2), .B(r1_b), .Y(o1));
  NAND3xp33_ASAP7_75t_R r2 (.A(n2), .B(r2_b), .C(r2_c), .Y(o2));
  XOR2xp5_ASAP7_75t_R r3 (.A(n2), .B(r3_b), .Y(o3));
  FAx1_ASAP7_75t_R r4 (.A(r4_a), .B(r4_b), .CI(c7), .CON(o4), .SN(o5));
  INVx8_ASAP7_75t_R r5 (.A(out), .Y(o6));
endmodule
