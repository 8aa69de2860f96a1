// receiver bench: the weak AOI222xp33 driving one INVx8 input
module receiver (in, s1_a1, s1_a2, s1_b1, s1_c1, s1_c2, out);
  input in, s1_a1, s1_a2, s1_b1, s1_c1, s1_c2;
  output out;
  wire n1;

  AOI222xp33_ASAP7_75t_R u1 (.A1(s1_a1), .A2(s1_a2), .B1(s1_b1), .B2(in), .C1(s1_c1), .C2(s1_c2), .Y(n1));
  INVx8_ASAP7_75t_R u2 (.A(n1), .Y(out));
endmodule
