// stress: ripple carry into NAND2xp33 driving an INVx8 input; the first draft of chain5
module stress5 (in, s2_a, s2_ci, s3_a, s3_b, s4_a, s4_b, s5_b, r1_b, out);
  input in, s2_a, s2_ci, s3_a, s3_b, s4_a, s4_b, s5_b, r1_b;
  output out;
  wire n1, n2, n3, n4, n5, c4;
  wire o1, o2, o3;

  INVx8_ASAP7_75t_L u1 (.A(in), .Y(n1));
  FAx1_ASAP7_75t_SL u2 (.A(s2_a), .B(n1), .CI(s2_ci), .CON(n2), .SN(o1));
  FAx1_ASAP7_75t_R u3 (.A(s3_a), .B(s3_b), .CI(n2), .CON(n3), .SN(o2));
  FAx1_ASAP7_75t_L u4 (.A(s4_a), .B(s4_b), .CI(n3), .CON(c4), .SN(n4));
  NAND2xp33_ASAP7_75t_R u5 (.A(n4), .B(s5_b), .Y(n5));
  INVx8_ASAP7_75t_R u6 (.A(n5), .Y(out));

  NAND2xp33_ASAP7_75t_R r1 (.A(c4), .B(r1_b), .Y(o3));
endmodule
