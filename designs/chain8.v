// BUFx4_L twice, NAND2xp33_SL and INVx8_L, with L receivers and no INVx8_R or FAx1
module chain8 (in, s2_b, r2_b, out);
  input in, s2_b, r2_b;
  output out;
  wire n1, n2, n3;
  wire o1, o2;

  BUFx4_ASAP7_75t_L u1 (.A(in), .Y(n1));
  NAND2xp33_ASAP7_75t_SL u2 (.A(n1), .B(s2_b), .Y(n2));
  BUFx4_ASAP7_75t_L u3 (.A(n2), .Y(n3));
  INVx8_ASAP7_75t_L u4 (.A(n3), .Y(out));

  INVx8_ASAP7_75t_L r1 (.A(n1), .Y(o1));
  NAND2xp33_ASAP7_75t_L r2 (.A(n2), .B(r2_b), .Y(o2));
endmodule
