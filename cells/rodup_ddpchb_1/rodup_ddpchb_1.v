// DD dual-rail PCHB buffer that resets empty.
`timescale 1ns/1ps

`celldefine
module rodup_ddpchb_1 (L0a, L1a, L0b, L1b, Lea, Leb, R0a, R1a, R0b, R1b, Rea, Reb, RNa, RNb);
    input L0a, L1a, L0b, L1b, Rea, Reb, RNa, RNb;
    output Lea, Leb, R0a, R1a, R0b, R1b;
    wire L0, L1, Re, RN, enable, rail0, rail1;

    // The plain buffer sees a pair move once both of its copies have moved,
    // so a copy of L0, L1 or Re that moves alone changes no output. A reset
    // acts only while both of its copies are low.
    rodup_ddpchb_1_pair agree0 (L0, L0a, L0b);
    rodup_ddpchb_1_pair agree1 (L1, L1a, L1b);
    rodup_ddpchb_1_pair agreee (Re, Rea, Reb);
    or (RN, RNa, RNb);

    rodup_ddpchb_1_rail evaluate0 (rail0, L0, enable, Re, RN);
    rodup_ddpchb_1_rail evaluate1 (rail1, L1, enable, Re, RN);
    rodup_ddpchb_1_enable acknowledge (enable, L0, L1, rail0, rail1, RN);
    buf (R0a, rail0);
    buf (R0b, rail0);
    buf (R1a, rail1);
    buf (R1b, rail1);
    buf (Lea, enable);
    buf (Leb, enable);
endmodule
`endcelldefine

// COPY PAIR
primitive rodup_ddpchb_1_pair (V, a, b);
    output V;
    input a, b;
    reg V;

    table
    //  a b : V : V+
        0 0 : ? : 0;
        1 1 : ? : 1;
        0 1 : ? : -;
        1 0 : ? : -;
        x 0 : 0 : 0;
        0 x : 0 : 0;
        x 1 : 1 : 1;
        1 x : 1 : 1;
    endtable
endprimitive

// OUTPUT RAIL
primitive rodup_ddpchb_1_rail (R, L, Le, Re, RN);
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
        0 ?  ?  ?  : 0 : 0;
    endtable
endprimitive

// ACKNOWLEDGE
primitive rodup_ddpchb_1_enable (Le, L0, L1, R0, R1, RN);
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
