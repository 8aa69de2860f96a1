// sum1 in R
module sum2 (in, s1_a, s1_b, s2_b, r1_a, r1_b, out);
  input in, s1_a, s1_b, s2_b, r1_a, r1_b;
  output out;
  wire n1, c1;
  wire o1, o2, o3;

  FAx1_ASAP7_75t_R u1 (.A(s1_a), .B(s1_b), .CI(in), .CON(c1), .SN(n1));
  NAND2xp33_ASAP7_75t_R u2 (.A(n1), .B(s2_b), .Y(out));

  FAx1_ASAP7_75t_R r1 (.A(r1_a), .B(r1_b), .CI(c1), .CON(o1), .SN(o2));
  INVx8_ASAP7_75t_R r2 (.A(out), .Y(o3));
endmodule
