// Bench for the rodup_ddpchb_1 model: handshakes, reset copies, copies that disagree and unknown inputs.
`timescale 1ns/1ps

module ddpchb_model_tb;
    reg L0a, L0b, L1a, L1b, Rea, Reb, RNa, RNb;
    wire Lea, Leb, R0a, R0b, R1a, R1b;
    integer checks, failures;

    rodup_ddpchb_1 dut (.L0a(L0a), .L1a(L1a), .L0b(L0b), .L1b(L1b), .Lea(Lea), .Leb(Leb),
        .R0a(R0a), .R1a(R1a), .R0b(R0b), .R1b(R1b), .Rea(Rea), .Reb(Reb), .RNa(RNa), .RNb(RNb));

    // STEP AND CHECK
    // legal steps drive both copies of L0, L1, Re and RN from one bit each
    task step(input [3:0] value);
        begin
            {L0a, L1a, Rea, RNa} = value;
            {L0b, L1b, Reb, RNb} = value;
            #2;
        end
    endtask

    task expect(input [8*12-1:0] name, input [2:0] wanted);
        begin
            checks = checks + 1;
            if ({R0a, R1a, Lea} !== wanted || {R0b, R1b, Leb} !== wanted) begin
                failures = failures + 1;
                $display("FAIL %0s at %0t: R0 R1 Le = %b and %b, expected %b", name, $time,
                    {R0a, R1a, Lea}, {R0b, R1b, Leb}, wanted);
            end
        end
    endtask

    initial begin
        checks = 0;
        failures = 0;

        // the characteriser's handshake sequence
        step(4'b1010);  expect("legal", 3'b001);
        step(4'b1011);  expect("legal", 3'b100);
        step(4'b1001);  expect("legal", 3'b000);
        step(4'b0001);  expect("legal", 3'b001);
        step(4'b0011);  expect("legal", 3'b001);
        step(4'b0111);  expect("legal", 3'b010);
        step(4'b0011);  expect("legal", 3'b010);
        step(4'b0001);  expect("legal", 3'b001);
        step(4'b1001);  expect("legal", 3'b001);
        step(4'b1011);  expect("legal", 3'b100);
        step(4'b0011);  expect("legal", 3'b100);
        step(4'b0001);  expect("legal", 3'b001);
        step(4'b0101);  expect("legal", 3'b001);
        step(4'b0111);  expect("legal", 3'b010);
        step(4'b0110);  expect("legal", 3'b001);
        step(4'b0111);  expect("legal", 3'b010);
        step(4'b0101);  expect("legal", 3'b000);
        step(4'b0001);  expect("legal", 3'b001);
        step(4'b0011);  expect("legal", 3'b001);
        step(4'b1011);  expect("legal", 3'b100);
        step(4'b1010);  expect("legal", 3'b001);

        // RESET COPIES
        // one copy low leaves a held token alone
        step(4'b1011);  expect("legal", 3'b100);
        RNa = 0;
        #2;             expect("one reset", 3'b100);
        RNa = 1;
        RNb = 0;
        #2;             expect("one reset", 3'b100);
        RNa = 0;
        #2;             expect("both reset", 3'b001);

        // COPIES THAT DISAGREE
        // a token on one copy of L0 does not pass
        step(4'b0010);  expect("legal", 3'b001);
        step(4'b0011);  expect("legal", 3'b001);
        L0a = 1;
        #2;             expect("split L0", 3'b001);
        L0b = 1;
        #2;             expect("legal", 3'b100);

        // one copy of L0 going neutral holds Le low
        Rea = 0;
        Reb = 0;
        #2;             expect("legal", 3'b000);
        L0a = 0;
        #2;             expect("split L0", 3'b000);
        L0b = 0;
        #2;             expect("legal", 3'b001);

        // one copy of Re does not enable a waiting token
        L0a = 1;
        L0b = 1;
        #2;             expect("legal", 3'b001);
        Rea = 1;
        #2;             expect("split Re", 3'b001);
        Reb = 1;
        #2;             expect("legal", 3'b100);

        // one copy of Re low does not precharge
        L0a = 0;
        L0b = 0;
        #2;             expect("legal", 3'b100);
        Reb = 0;
        #2;             expect("split Re", 3'b100);
        Rea = 0;
        #2;             expect("legal", 3'b001);

        // one copy of L1 is no token, so Le stays high and Re passes nothing
        L1a = 1;
        #2;             expect("split L1", 3'b001);
        Rea = 1;
        Reb = 1;
        #2;             expect("split L1", 3'b001);
        L1b = 1;
        #2;             expect("legal", 3'b010);

        // UNKNOWN INPUTS
        // an unknown reset copy beside a high one changes nothing
        step(4'b1010);  expect("legal", 3'b001);
        step(4'b1011);  expect("legal", 3'b100);
        RNa = 1'bx;
        #2;             expect("x reset", 3'b100);
        // an unknown copy of Re may or may not precharge a held token
        RNa = 1;
        L0a = 0;
        L0b = 0;
        Rea = 0;
        Reb = 1'bx;
        #2;             expect("x Re", 3'bx0x);

        $display("model: %0d checks, %0d failed", checks, failures);
        $finish;
    end
endmodule
