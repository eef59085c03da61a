// Static ripple-carry adders for the retractile-cascade comparison (issue 17): synthesised by
// yosys onto sg13g2_stdcell (no hand-instantiated cells). Each bit is a full adder, the carry
// ripples from bit 0 up, as in the retractile adder (gilt_ramp/adder.py).
module fa (input a, input b, input ci, output s, output co);
    assign s  = a ^ b ^ ci;
    assign co = (a & b) | (a & ci) | (b & ci);
endmodule

module ripple #(parameter N = 4) (input [N-1:0] a, input [N-1:0] b, input cin,
                                 output [N-1:0] s, output cout);
    wire [N:0] c;
    assign c[0] = cin;
    genvar i;
    generate
        for (i = 0; i < N; i = i + 1) begin : bit_
            fa u_fa (.a(a[i]), .b(b[i]), .ci(c[i]), .s(s[i]), .co(c[i+1]));
        end
    endgenerate
    assign cout = c[N];
endmodule

module adder4 (input [3:0] a, input [3:0] b, input cin, output [3:0] s, output cout);
    ripple #(.N(4)) u (.a(a), .b(b), .cin(cin), .s(s), .cout(cout));
endmodule

module adder8 (input [7:0] a, input [7:0] b, input cin, output [7:0] s, output cout);
    ripple #(.N(8)) u (.a(a), .b(b), .cin(cin), .s(s), .cout(cout));
endmodule
