// ripple-sum bit whose carry drives an INVx8: FAx1 CI to SN, SN into one NAND2xp33 input, CON into one INVx8 input whose output is open, an INVx8 input at the end
module sum_inv8_R (in, s1_a, s1_b, s2_b, out);
  input in, s1_a, s1_b, s2_b;
  output out;
  wire n1, c1;
  wire o1, o2;

  FAx1_ASAP7_75t_R u1 (.A(s1_a), .B(s1_b), .CI(in), .CON(c1), .SN(n1));
  NAND2xp33_ASAP7_75t_R u2 (.A(n1), .B(s2_b), .Y(out));

  INVx8_ASAP7_75t_R r1 (.A(c1), .Y(o1));
  INVx8_ASAP7_75t_R r2 (.A(out), .Y(o2));
endmodule
