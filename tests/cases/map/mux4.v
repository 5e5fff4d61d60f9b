// 4:1 multiplexer on a 2-bit select, plus a parity (XNOR) output over the
// data inputs and an inverted select, so that inverters, NAND, NOR and XNOR
// cells are all candidates for the mapper. Combinational only.
module mux4 (
    input  wire [3:0] d,
    input  wire [1:0] sel,
    input  wire       en,
    output wire       y,
    output wire       p,
    output wire       nsel0
);
    wire m = sel[1] ? (sel[0] ? d[3] : d[2]) : (sel[0] ? d[1] : d[0]);
    assign y     = en & m;
    assign p     = ~(d[0] ^ d[1] ^ d[2] ^ d[3]);
    assign nsel0 = ~sel[0];
endmodule
