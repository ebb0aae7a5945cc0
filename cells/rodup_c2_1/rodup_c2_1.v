// C-element with staticizer, Y = C(A, B).
`timescale 1ns/1ps

`celldefine
module rodup_c2_1 (A, B, Y);
    input A, B;
    output Y;

    rodup_c2_1_state state (Y, A, B);
endmodule
`endcelldefine

// STATE TABLE
primitive rodup_c2_1_state (Y, A, B);
    output Y;
    input A, B;
    reg Y;

    table
    //  A B : Y : Y+
        0 0 : ? : 0;
        1 1 : ? : 1;
        0 1 : ? : -;
        1 0 : ? : -;

        // An unknown input cannot move Y when the other input agrees with it.
        x 0 : 0 : 0;
        0 x : 0 : 0;
        x 1 : 1 : 1;
        1 x : 1 : 1;
    endtable
endprimitive
