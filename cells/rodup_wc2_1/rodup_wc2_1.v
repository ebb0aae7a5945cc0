// Weak inverting C-element keeper, Y weakly = not C(A, B).
`timescale 1ns/1ps

`celldefine
module rodup_wc2_1 (A, B, Y);
    input A, B;
    output Y;

    // Both sides drive at weak strength so that a plain gate on the same node
    // wins, as it does in silicon.
    bufif1 (weak0, weak1) pull_up (Y, 1'b1, ~A & ~B);
    bufif1 (weak0, weak1) pull_down (Y, 1'b0, A & B);
endmodule
`endcelldefine
