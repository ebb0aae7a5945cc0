// Two modules where one is expected.
`timescale 1ns/1ps

module rodup_c2_1 (A, B, Y);
    input A, B;
    output Y;
endmodule

module rodup_c2_1_copy (A, B, Y);
    input A, B;
    output Y;
endmodule
