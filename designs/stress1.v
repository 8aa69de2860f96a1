// stress: weak cells into INVx8 inputs; the first draft of chain1
module stress1 (in, s2_b, s3_a2, s3_b1, s3_b2, s3_c1, s3_c2, s5_b, r1_b, r1_c, r2_b, r3_b, r4_a2, r4_b1, r4_b2, r4_c1, r4_c2, r6_b, out);
  input in, s2_b, s3_a2, s3_b1, s3_b2, s3_c1, s3_c2, s5_b, r1_b, r1_c, r2_b, r3_b, r4_a2, r4_b1, r4_b2, r4_c1, r4_c2, r6_b;
  output out;
  wire n1, n2, n3, n4, n5;
  wire o1, o2, o3, o4, o5, o6;

  INVx8_ASAP7_75t_R u1 (.A(in), .Y(n1));
  NAND2xp33_ASAP7_75t_L u2 (.A(n1), .B(s2_b), .Y(n2));
  AOI222xp33_ASAP7_75t_SL u3 (.A1(n2), .A2(s3_a2), .B1(s3_b1), .B2(s3_b2), .C1(s3_c1), .C2(s3_c2), .Y(n3));
  INVx8_ASAP7_75t_L u4 (.A(n3), .Y(n4));
  XOR2xp5_ASAP7_75t_R u5 (.A(n4), .B(s5_b), .Y(n5));
  BUFx4_ASAP7_75t_SL u6 (.A(n5), .Y(out));

  NAND3xp33_ASAP7_75t_R r1 (.A(n1), .B(r1_b), .C(r1_c), .Y(o1));
  XOR2xp5_ASAP7_75t_L r2 (.A(n1), .B(r2_b), .Y(o2));
  NAND2xp33_ASAP7_75t_SL r3 (.A(n4), .B(r3_b), .Y(o3));
  AOI222xp33_ASAP7_75t_R r4 (.A1(n4), .A2(r4_a2), .B1(r4_b1), .B2(r4_b2), .C1(r4_c1), .C2(r4_c2), .Y(o4));
  INVx8_ASAP7_75t_SL r5 (.A(n4), .Y(o5));
  NAND2xp33_ASAP7_75t_R r6 (.A(n5), .B(r6_b), .Y(o6));
endmodule
