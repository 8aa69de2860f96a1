// ripple carry: FAx1 B to CON, CI to CON and CI to SN, the last CON into one CI, SN driving a fan-out of three
module chain5 (in, s2_a, s2_ci, s3_a, s3_b, s4_a, s4_b, s5_b, r1_a, r1_b, r2_b, r2_c, r3_b, out);
  input in, s2_a, s2_ci, s3_a, s3_b, s4_a, s4_b, s5_b, r1_a, r1_b, r2_b, r2_c, r3_b;
  output out;
  wire n1, n2, n3, n4, n5, c4;
  wire o1, o2, o3, o4, o5, o6;

  INVx8_ASAP7_75t_L u1 (.A(in), .Y(n1));
  FAx1_ASAP7_75t_SL u2 (.A(s2_a), .B(n1), .CI(s2_ci), .CON(n2), .SN(o1));
  FAx1_ASAP7_75t_R u3 (.A(s3_a), .B(s3_b), .CI(n2), .CON(n3), .SN(o2));
  FAx1_ASAP7_75t_L u4 (.A(s4_a), .B(s4_b), .CI(n3), .CON(c4), .SN(n4));
  NAND2xp33_ASAP7_75t_R u5 (.A(n4), .B(s5_b), .Y(n5));
  BUFx4_ASAP7_75t_L u6 (.A(n5), .Y(out));

  FAx1_ASAP7_75t_L r1 (.A(r1_a), .B(r1_b), .CI(c4), .CON(o3), .SN(o4));
  NAND3xp33_ASAP7_75t_R r2 (.A(n4), .B(r2_b), .C(r2_c), .Y(o5));
  XOR2xp5_ASAP7_75t_R r3 (.A(n4), .B(r3_b), .Y(o6));
endmodule
