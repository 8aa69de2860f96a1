// NAND2xp33 into an INVx8 input, that INVx8 into six INVx8 inputs: two stages, the INVx8 inputs at the end
module weak6_nand2_SL (in, s1_b, out);
  input in, s1_b;
  output out;
  wire n1;
  wire o1, o2, o3, o4, o5, o6;

  NAND2xp33_ASAP7_75t_SL u1 (.A(in), .B(s1_b), .Y(n1));
  INVx8_ASAP7_75t_SL u2 (.A(n1), .Y(out));

  INVx8_ASAP7_75t_SL r1 (.A(out), .Y(o1));
  INVx8_ASAP7_75t_SL r2 (.A(out), .Y(o2));
  INVx8_ASAP7_75t_SL r3 (.A(out), .Y(o3));
  INVx8_ASAP7_75t_SL r4 (.A(out), .Y(o4));
  INVx8_ASAP7_75t_SL r5 (.A(out), .Y(o5));
  INVx8_ASAP7_75t_SL r6 (.A(out), .Y(o6));
endmodule
