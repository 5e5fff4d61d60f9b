// 4-bit ripple-carry adder: carry in, carry out. Combinational only.
module adder4 (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       ci,
    output wire [3:0] s,
    output wire       co
);
    assign {co, s} = a + b + ci;
endmodule
