// BUFx4 in R and SL, NAND3xp33_R and XOR2xp5_R, with L and SL receivers and no INVx8_R or FAx1
module chain7 (in, s3_b, s3_c, s4_b, r3_b, out);
  input in, s3_b, s3_c, s4_b, r3_b;
  output out;
  wire n1, n2, n3;
  wire o1, o2, o3, o4;

  BUFx4_ASAP7_75t_R u1 (.A(in), .Y(n1));
  BUFx4_ASAP7_75t_SL u2 (.A(n1), .Y(n2));
  NAND3xp33_ASAP7_75t_R u3 (.A(n2), .B(s3_b), .C(s3_c), .Y(n3));
  XOR2xp5_ASAP7_75t_R u4 (.A(n3), .B(s4_b), .Y(out));

  INVx8_ASAP7_75t_L r1 (.A(n1), .Y(o1));
  INVx8_ASAP7_75t_SL r2 (.A(n2), .Y(o2));
  NAND2xp33_ASAP7_75t_L r3 (.A(n3), .B(r3_b), .Y(o3));
  INVx8_ASAP7_75t_SL r4 (.A(out), .Y(o4));
endmodule
