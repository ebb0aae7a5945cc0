// Plain join with no ring stage.
module ring (
    input  a, b,
    output y
);

    rodup_c2_1 plain (.A(a), .B(b), .Y(y));

endmodule
