// XOR2 with its B input held by case analysis, driving a NAND2 held open by t;
// the XOR2's dead arcs would otherwise set the NAND2's input slew
module dead_arc (
    input  a,
    input  s,
    input  t,
    output y
);
    wire n1;

    XOR2xp5_ASAP7_75t_R u1 (.A(a), .B(s), .Y(n1));
    NAND2xp33_ASAP7_75t_R u2 (.A(n1), .B(t), .Y(y));
endmodule
