// BUFx4 into eight INVx8 inputs, an INVx8 input at the end
module fan8 (in, out);
  input in;
  output out;
  wire n1;
  wire o1, o2, o3, o4, o5, o6, o7, o8;

  BUFx4_ASAP7_75t_L u1 (.A(in), .Y(n1));
  INVx8_ASAP7_75t_R u2 (.A(n1), .Y(out));

  INVx8_ASAP7_75t_R r1 (.A(n1), .Y(o1));
  INVx8_ASAP7_75t_R r2 (.A(n1), .Y(o2));
  INVx8_ASAP7_75t_L r3 (.A(n1), .Y(o3));
  INVx8_ASAP7_75t_L r4 (.A(n1), .Y(o4));
  INVx8_ASAP7_75t_SL r5 (.A(n1), .Y(o5));
  INVx8_ASAP7_75t_SL r6 (.A(n1), .Y(o6));
  INVx8_ASAP7_75t_R r7 (.A(n1), .Y(o7));
  INVx8_ASAP7_75t_SL r8 (.A(out), .Y(o8));
endmodule
