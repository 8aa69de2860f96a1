// 4-bit magnitude comparator, the design that every written library must map
module cmp4 (
    input  [3:0] a,
    input  [3:0] b,
    output       gt,
    output       eq,
    output       lt
);
    assign gt = a > b;
    assign eq = a == b;
    assign lt = a < b;
endmodule
