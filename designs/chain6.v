// XOR2xp5 into FAx1 A to SN, AOI222xp33 C2 to Y, NAND3xp33 A to Y
module chain6 (in, s1_b, s2_b, s2_ci, s3_b, s3_c, s4_a1, s4_a2, s4_b1, s4_b2, s4_c1, s6_b, r1_b, r2_b, out);
  input in, s1_b, s2_b, s2_ci, s3_b, s3_c, s4_a1, s4_a2, s4_b1, s4_b2, s4_c1, s6_b, r1_b, r2_b;
  output out;
  wire n1, n2, n3, n4, n5, n6;
  wire o1, o2, o3;

  XOR2xp5_ASAP7_75t_SL u1 (.A(in), .B(s1_b), .Y(n1));
  FAx1_ASAP7_75t_L u2 (.A(n1), .B(s2_b), .CI(s2_ci), .CON(o1), .SN(n2));
  NAND3xp33_ASAP7_75t_L u3 (.A(n2), .B(s3_b), .C(s3_c), .Y(n3));
  AOI222xp33_ASAP7_75t_L u4 (.A1(s4_a1), .A2(s4_a2), .B1(s4_b1), .B2(s4_b2), .C1(s4_c1), .C2(n3), .Y(n4));
  INVx8_ASAP7_75t_SL u5 (.A(n4), .Y(n5));
  NAND2xp33_ASAP7_75t_L u6 (.A(n5), .B(s6_b), .Y(n6));
  BUFx4_ASAP7_75t_L u7 (.A(n6), .Y(out));

  NAND2xp33_ASAP7_75t_SL r1 (.A(n2), .B(r1_b), .Y(o2));
  XOR2xp5_ASAP7_75t_R r2 (.A(n5), .B(r2_b), .Y(o3));
endmodule
