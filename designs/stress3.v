// stress: BUFx4 into two INVx8 inputs, XOR2xp5 into INVx8; the first draft of chain3
module stress3 (in, s1_b, s2_a1, s2_a2, s2_b1, s2_c1, s2_c2, s4_a, s4_b, s5_b, r1_b, r4_b, out);
  input in, s1_b, s2_a1, s2_a2, s2_b1, s2_c1, s2_c2, s4_a, s4_b, s5_b, r1_b, r4_b;
  output out;
  wire n1, n2, n3, n4, n5;
  wire o1, o2, o3, o4;

  NAND2xp33_ASAP7_75t_R u1 (.A(in), .B(s1_b), .Y(n1));
  AOI222xp33_ASAP7_75t_R u2 (.A1(s2_a1), .A2(s2_a2), .B1(s2_b1), .B2(n1), .C1(s2_c1), .C2(s2_c2), .Y(n2));
  BUFx4_ASAP7_75t_L u3 (.A(n2), .Y(n3));
  NAND3xp33_ASAP7_75t_SL u4 (.A(s4_a), .B(s4_b), .C(n3), .Y(n4));
  XOR2xp5_ASAP7_75t_L u5 (.A(n4), .B(s5_b), .Y(n5));
  INVx8_ASAP7_75t_R u6 (.A(n5), .Y(out));

  NAND2xp33_ASAP7_75t_R r1 (.A(n1), .B(r1_b), .Y(o1));
  INVx8_ASAP7_75t_R r2 (.A(n3), .Y(o2));
  INVx8_ASAP7_75t_L r3 (.A(n3), .Y(o3));
  NAND2xp33_ASAP7_75t_SL r4 (.A(n3), .B(r4_b), .Y(o4));
endmodule
