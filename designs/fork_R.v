// ripple-sum bit whose carry forks: FAx1 CI to SN, SN into one NAND2xp33 input, CON into the CI of two more FAx1, an INVx8 input at the end
module fork_R (in, s1_a, s1_b, s2_b, r1_a, r1_b, r2_a, r2_b, out);
  input in, s1_a, s1_b, s2_b, r1_a, r1_b, r2_a, r2_b;
  output out;
  wire n1, c1;
  wire o1, o2, o3, o4, o5;

  FAx1_ASAP7_75t_R u1 (.A(s1_a), .B(s1_b), .CI(in), .CON(c1), .SN(n1));
  NAND2xp33_ASAP7_75t_R u2 (.A(n1), .B(s2_b), .Y(out));

  FAx1_ASAP7_75t_R r1 (.A(r1_a), .B(r1_b), .CI(c1), .CON(o1), .SN(o2));
  FAx1_ASAP7_75t_R r2 (.A(r2_a), .B(r2_b), .CI(c1), .CON(o3), .SN(o4));
  INVx8_ASAP7_75t_R r3 (.A(out), .Y(o5));
endmodule
