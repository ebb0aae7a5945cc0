// DD join of four duplicated acknowledges, with a plain join held from the tree,
// and a plain PCHB ring.
module ddjoin (
    input  ack0a, ack0b,
    input  ack1a, ack1b,
    input  ack2a, ack2b,
    input  ack3a, ack3b,
    input  enable0, enable1,   // active-low acknowledges of the same cycle
    input  ring_reset_n,
    output acka, ackb,
    output enable,
    output ring_a0, ring_a1    // the ring's token channel
);

    wire pair0a, pair0b;   // ack0 joined with ack1
    wire pair1a, pair1b;   // ack2 joined with ack3
    wire ring_b0, ring_b1, ring_c0, ring_c1;
    wire ring_a_enable, ring_b_enable, ring_c_enable;

    // FIRST LEVEL
    rodup_ddc2_1 tree0 (.Aa(ack0a), .Ab(ack0b), .Ba(ack1a), .Bb(ack1b), .Ya(pair0a), .Yb(pair0b));
    rodup_ddc2_1 tree1 (.Aa(ack2a), .Ab(ack2b), .Ba(ack3a), .Bb(ack3b), .Ya(pair1a), .Yb(pair1b));

    // SECOND LEVEL
    rodup_ddc2_1 tree_top (.Aa(pair0a), .Ab(pair0b), .Ba(pair1a), .Bb(pair1b), .Ya(acka), .Yb(ackb));

    // PLAIN JOIN AND ITS KEEPER
    // The keeper pulls enable to the complement of the tree's output. That is
    // the value the plain join drives once both joins have settled, so the
    // two never fight in a steady state.
    rodup_c2_1 plain (.A(enable0), .B(enable1), .Y(enable));
    rodup_wc2_1 keeper (.A(acka), .B(ackb), .Y(enable));

    // PLAIN RING
    // ring_a resets holding a token of value 0, the other two empty.
    rodup_pchbt_1 ring_a (.L0(ring_c0), .L1(ring_c1), .Le(ring_c_enable), .R0(ring_a0), .R1(ring_a1), .Re(ring_a_enable), .RN(ring_reset_n));
    rodup_pchb_1 ring_b (.L0(ring_a0), .L1(ring_a1), .Le(ring_a_enable), .R0(ring_b0), .R1(ring_b1), .Re(ring_b_enable), .RN(ring_reset_n));
    rodup_pchb_1 ring_c (.L0(ring_b0), .L1(ring_b1), .Le(ring_b_enable), .R0(ring_c0), .R1(ring_c1), .Re(ring_c_enable), .RN(ring_reset_n));

endmodule
