// 4-bit ripple carry ending at CON, SN of every bit open, an INVx8 input at the end
module carry4 (in, s1_a, s1_ci, s2_a, s2_b, s3_a, s3_b, s4_a, s4_b, out);
  input in, s1_a, s1_ci, s2_a, s2_b, s3_a, s3_b, s4_a, s4_b;
  output out;
  wire n1, n2, n3;
  wire o1, o2, o3, o4, o5;

  FAx1_ASAP7_75t_R u1 (.A(s1_a), .B(in), .CI(s1_ci), .CON(n1), .SN(o1));
  FAx1_ASAP7_75t_L u2 (.A(s2_a), .B(s2_b), .CI(n1), .CON(n2), .SN(o2));
  FAx1_ASAP7_75t_SL u3 (.A(s3_a), .B(s3_b), .CI(n2), .CON(n3), .SN(o3));
  FAx1_ASAP7_75t_R u4 (.A(s4_a), .B(s4_b), .CI(n3), .CON(out), .SN(o4));

  INVx8_ASAP7_75t_L r1 (.A(out), .Y(o5));
endmodule
