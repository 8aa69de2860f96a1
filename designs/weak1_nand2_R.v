// NAND2xp33 into an INVx8 input, that INVx8 into one INVx8 input: two stages, the INVx8 input at the end
module weak1_nand2_R (in, s1_b, out);
  input in, s1_b;
  output out;
  wire n1;
  wire o1;

  NAND2xp33_ASAP7_75t_R u1 (.A(in), .B(s1_b), .Y(n1));
  INVx8_ASAP7_75t_R u2 (.A(n1), .Y(out));

  INVx8_ASAP7_75t_R r1 (.A(out), .Y(o1));
endmodule
