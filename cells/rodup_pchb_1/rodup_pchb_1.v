// Dual-rail PCHB buffer that resets empty.
`timescale 1ns/1ps

`celldefine
module rodup_pchb_1 (L0, L1, Le, R0, R1, Re, RN);
    input L0, L1, Re, RN;
    output Le, R0, R1;
    wire enable, rail0, rail1;

    rodup_pchb_1_rail evaluate0 (rail0, L0, enable, Re, RN);
    rodup_pchb_1_rail evaluate1 (rail1, L1, enable, Re, RN);
    rodup_pchb_1_enable acknowledge (enable, L0, L1, rail0, rail1, RN);
    buf (R0, rail0);
    buf (R1, rail1);
    buf (Le, enable);
endmodule
`endcelldefine

// OUTPUT RAIL
primitive rodup_pchb_1_rail (R, L, Le, Re, RN);
    output R;
    input L, Le, Re, RN;
    reg R;

    table
    //  L Le Re RN : R : R+
        ? ?  ?  0  : ? : 0;
        1 1  1  1  : ? : 1;
        ? 0  0  1  : ? : 0;
        0 1  ?  1  : ? : -;
        ? 1  0  1  : ? : -;
        ? 0  1  1  : ? : -;

        // An unknown input cannot move R when both of its values leave R
        // where it is.
        0 ?  ?  x  : 0 : 0;
        ? 0  ?  x  : 0 : 0;
        ? ?  0  x  : 0 : 0;
        x 1  1  1  : 1 : 1;
        1 x  1  1  : 1 : 1;
        1 1  x  1  : 1 : 1;
        ? x  0  1  : 0 : 0;
        ? 0  x  1  : 0 : 0;
        0 x  1  1  : ? : -;
    endtable
endprimitive

// ACKNOWLEDGE
primitive rodup_pchb_1_enable (Le, L0, L1, R0, R1, RN);
    output Le;
    input L0, L1, R0, R1, RN;
    reg Le;

    table
    //  L0 L1 R0 R1 RN : Le : Le+
        ?  ?  ?  ?  0  : ?  : 1;
        1  ?  1  ?  1  : ?  : 0;
        1  ?  ?  1  1  : ?  : 0;
        ?  1  1  ?  1  : ?  : 0;
        ?  1  ?  1  1  : ?  : 0;
        0  0  0  0  1  : ?  : 1;
        0  0  1  ?  1  : ?  : -;
        0  0  ?  1  1  : ?  : -;
        1  ?  0  0  1  : ?  : -;
        ?  1  0  0  1  : ?  : -;

        // An unknown input cannot move Le when both of its values leave Le
        // where it is.
        0  0  ?  ?  x  : 1  : 1;
        ?  ?  0  0  x  : 1  : 1;
        x  0  0  0  1  : 1  : 1;
        0  x  0  0  1  : 1  : 1;
        0  0  x  0  1  : 1  : 1;
        0  0  0  x  1  : 1  : 1;
        x  0  1  ?  1  : 0  : 0;
        x  0  ?  1  1  : 0  : 0;
        0  x  1  ?  1  : 0  : 0;
        0  x  ?  1  1  : 0  : 0;
        1  ?  x  0  1  : 0  : 0;
        1  ?  0  x  1  : 0  : 0;
        ?  1  x  0  1  : 0  : 0;
        ?  1  0  x  1  : 0  : 0;
    endtable
endprimitive
