// ripple-sum bit whose carry forks three ways: FAx1 CI to SN, SN into one NAND2xp33 input, CON into the CI of three more FAx1, an INVx8 input at the end
module fork3_L (in, s1_a, s1_b, s2_b, r1_a, r1_b, r2_a, r2_b, r3_a, r3_b, out);
  input in, s1_a, s1_b, s2_b, r1_a, r1_b, r2_a, r2_b, r3_a, r3_b;
  output out;
  wire n1, c1;
  wire o1, o2, o3, o4, o5, o6, o7;

  FAx1_ASAP7_75t_L u1 (.A(s1_a), .B(s1_b), .CI(in), .CON(c1), .SN(n1));
  NAND2xp33_ASAP7_75t_L u2 (.A(n1), .B(s2_b), .Y(out));

  FAx1_ASAP7_75t_L r1 (.A(r1_a), .B(r1_b), .CI(c1), .CON(o1), .SN(o2));
  FAx1_ASAP7_75t_L r2 (.A(r2_a), .B(r2_b), .CI(c1), .CON(o3), .SN(o4));
  FAx1_ASAP7_75t_L r3 (.A(r3_a), .B(r3_b), .CI(c1), .CON(o5), .SN(o6));
  INVx8_ASAP7_75t_L r4 (.A(out), .Y(o7));
endmodule
