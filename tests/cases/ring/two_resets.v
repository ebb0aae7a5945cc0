// Plain PCHB ring of three stages holding one token.
module ring (
    input  reset_n, other_reset_n,
    output token0, token1
);

    wire b0, b1, c0, c1;
    wire token_enable, b_enable, c_enable;

    rodup_pchbt_1 stage_a (.L0(c0), .L1(c1), .Le(c_enable), .R0(token0), .R1(token1), .Re(token_enable), .RN(reset_n));
    rodup_pchb_1 stage_b (.L0(token0), .L1(token1), .Le(token_enable), .R0(b0), .R1(b1), .Re(b_enable), .RN(reset_n));
    rodup_pchb_1 stage_c (.L0(b0), .L1(b1), .Le(b_enable), .R0(c0), .R1(c1), .Re(c_enable), .RN(other_reset_n));

endmodule
