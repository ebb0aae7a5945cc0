// DD dual-rail PCHB buffer that resets empty.
`timescale 1ns/1ps

`celldefine
module rodup_ddpchb_1 (L0a, L1a, L0b, L1b, Lea, Leb, R0a, R1a, R0b, R1b, Rea, Reb, RNa, RNb);
    input L0a, L1a, L0b, L1b, Rea, Reb, RNa, RNb;
    output Lea, Leb, R0a, R1a, R0b, R1b;
    wire run, split0, split1, splite, agree, enable, rail0, rail1;

    // A reset acts only while both copies are low. Every output holds while
    // the copies of L0, L1 or Re disagree out of reset.
    or (run, RNa, RNb);
    xor (split0, L0a, L0b);
    xor (split1, L1a, L1b);
    xor (splite, Rea, Reb);
    nor (agree, split0, split1, splite);

    rodup_ddpchb_1_rail evaluate0 (rail0, L0a, enable, Rea, run, agree);
    rodup_ddpchb_1_rail evaluate1 (rail1, L1a, enable, Rea, run, agree);
    rodup_ddpchb_1_enable acknowledge (enable, L0a, L1a, rail0, rail1, run, agree);
    buf (R0a, rail0);
    buf (R0b, rail0);
    buf (R1a, rail1);
    buf (R1b, rail1);
    buf (Lea, enable);
    buf (Leb, enable);
endmodule
`endcelldefine

// OUTPUT RAIL
primitive rodup_ddpchb_1_rail (R, L, Le, Re, RN, agree);
    output R;
    input L, Le, Re, RN, agree;
    reg R;

    table
    //  L Le Re RN agree : R : R+
        ? ?  ?  0  ?     : ? : 0;
        ? ?  ?  1  0     : ? : -;
        1 1  1  1  1     : ? : 1;
        ? 0  0  1  1     : ? : 0;
        0 1  ?  1  1     : ? : -;
        ? 1  0  1  1     : ? : -;
        ? 0  1  1  1     : ? : -;

        // An unknown input cannot move R when both of its values leave R
        // where it is.
        0 ?  ?  x  ?     : 0 : 0;
        ? 0  ?  x  ?     : 0 : 0;
        ? ?  0  x  ?     : 0 : 0;
        ? ?  ?  x  0     : 0 : 0;
        x 1  1  1  1     : 1 : 1;
        1 x  1  1  1     : 1 : 1;
        1 1  x  1  1     : 1 : 1;
        ? x  0  1  1     : 0 : 0;
        ? 0  x  1  1     : 0 : 0;
        0 x  1  1  1     : ? : -;
        1 1  1  1  x     : 1 : 1;
        ? 0  0  1  x     : 0 : 0;
        0 1  ?  1  x     : ? : -;
        ? 1  0  1  x     : ? : -;
        ? 0  1  1  x     : ? : -;
    endtable
endprimitive

// ACKNOWLEDGE
primitive rodup_ddpchb_1_enable (Le, L0, L1, R0, R1, RN, agree);
    output Le;
    input L0, L1, R0, R1, RN, agree;
    reg Le;

    table
    //  L0 L1 R0 R1 RN agree : Le : Le+
        ?  ?  ?  ?  0  ?     : ?  : 1;
        ?  ?  ?  ?  1  0     : ?  : -;
        1  ?  1  ?  1  1     : ?  : 0;
        1  ?  ?  1  1  1     : ?  : 0;
        ?  1  1  ?  1  1     : ?  : 0;
        ?  1  ?  1  1  1     : ?  : 0;
        0  0  0  0  1  1     : ?  : 1;
        0  0  1  ?  1  1     : ?  : -;
        0  0  ?  1  1  1     : ?  : -;
        1  ?  0  0  1  1     : ?  : -;
        ?  1  0  0  1  1     : ?  : -;

        // An unknown input cannot move Le when both of its values leave Le
        // where it is.
        0  0  ?  ?  x  ?     : 1  : 1;
        ?  ?  0  0  x  ?     : 1  : 1;
        ?  ?  ?  ?  x  0     : 1  : 1;
        x  0  0  0  1  1     : 1  : 1;
        0  x  0  0  1  1     : 1  : 1;
        0  0  x  0  1  1     : 1  : 1;
        0  0  0  x  1  1     : 1  : 1;
        x  0  1  ?  1  1     : 0  : 0;
        x  0  ?  1  1  1     : 0  : 0;
        0  x  1  ?  1  1     : 0  : 0;
        0  x  ?  1  1  1     : 0  : 0;
        1  ?  x  0  1  1     : 0  : 0;
        1  ?  0  x  1  1     : 0  : 0;
        ?  1  x  0  1  1     : 0  : 0;
        ?  1  0  x  1  1     : 0  : 0;
        0  0  0  0  1  x     : 1  : 1;
        1  ?  1  ?  1  x     : 0  : 0;
        1  ?  ?  1  1  x     : 0  : 0;
        ?  1  1  ?  1  x     : 0  : 0;
        ?  1  ?  1  1  x     : 0  : 0;
        0  0  1  ?  1  x     : ?  : -;
        0  0  ?  1  1  x     : ?  : -;
        1  ?  0  0  1  x     : ?  : -;
        ?  1  0  0  1  x     : ?  : -;
    endtable
endprimitive
