// DD C-element, Ya and Yb follow C(A, B) once both copies of each input agree.
`timescale 1ns/1ps

`celldefine
module rodup_ddc2_1 (Aa, Ab, Ba, Bb, Ya, Yb);
    input Aa, Ab, Ba, Bb;
    output Ya, Yb;
    wire state;

    rodup_ddc2_1_state checked (state, Aa, Ab, Ba, Bb);
    buf (Ya, state);
    buf (Yb, state);
endmodule
`endcelldefine

// STATE TABLE
primitive rodup_ddc2_1_state (Y, Aa, Ab, Ba, Bb);
    output Y;
    input Aa, Ab, Ba, Bb;
    reg Y;

    table
    //  Aa Ab Ba Bb : Y : Y+
        0 0 0 0 : ? : 0;
        0 0 0 1 : ? : -;
        0 0 1 0 : ? : -;
        0 0 1 1 : ? : -;
        0 1 0 0 : ? : -;
        0 1 0 1 : ? : -;
        0 1 1 0 : ? : -;
        0 1 1 1 : ? : -;
        1 0 0 0 : ? : -;
        1 0 0 1 : ? : -;
        1 0 1 0 : ? : -;
        1 0 1 1 : ? : -;
        1 1 0 0 : ? : -;
        1 1 0 1 : ? : -;
        1 1 1 0 : ? : -;
        1 1 1 1 : ? : 1;

        // An unknown input cannot move Y while a known input agrees with Y.
        0 x ? ? : 0 : 0;
        0 ? x ? : 0 : 0;
        0 ? ? x : 0 : 0;
        x 0 ? ? : 0 : 0;
        ? 0 x ? : 0 : 0;
        ? 0 ? x : 0 : 0;
        x ? 0 ? : 0 : 0;
        ? x 0 ? : 0 : 0;
        ? ? 0 x : 0 : 0;
        x ? ? 0 : 0 : 0;
        ? x ? 0 : 0 : 0;
        ? ? x 0 : 0 : 0;
        1 x ? ? : 1 : 1;
        1 ? x ? : 1 : 1;
        1 ? ? x : 1 : 1;
        x 1 ? ? : 1 : 1;
        ? 1 x ? : 1 : 1;
        ? 1 ? x : 1 : 1;
        x ? 1 ? : 1 : 1;
        ? x 1 ? : 1 : 1;
        ? ? 1 x : 1 : 1;
        x ? ? 1 : 1 : 1;
        ? x ? 1 : 1 : 1;
        ? ? x 1 : 1 : 1;
    endtable
endprimitive
