// AOI222xp33 into an INVx8 input, that INVx8 into six INVx8 inputs: two stages, the INVx8 inputs at the end
module weak6_aoi222_L (in, s1_a1, s1_a2, s1_b1, s1_c1, s1_c2, out);
  input in, s1_a1, s1_a2, s1_b1, s1_c1, s1_c2;
  output out;
  wire n1;
  wire o1, o2, o3, o4, o5, o6;

  AOI222xp33_ASAP7_75t_L u1 (.A1(s1_a1), .A2(s1_a2), .B1(s1_b1), .B2(in), .C1(s1_c1), .C2(s1_c2), .Y(n1));
  INVx8_ASAP7_75t_L u2 (.A(n1), .Y(out));

  INVx8_ASAP7_75t_L r1 (.A(out), .Y(o1));
  INVx8_ASAP7_75t_L r2 (.A(out), .Y(o2));
  INVx8_ASAP7_75t_L r3 (.A(out), .Y(o3));
  INVx8_ASAP7_75t_L r4 (.A(out), .Y(o4));
  INVx8_ASAP7_75t_L r5 (.A(out), .Y(o5));
  INVx8_ASAP7_75t_L r6 (.A(out), .Y(o6));
endmodule
