// Bench for the rodup_pchb_1 and rodup_pchbt_1 models: handshakes, reset and unknown inputs.
`timescale 1ns/1ps

module pchb_models_tb;
    reg L0, L1, Re, RN;
    wire Le, R0, R1, tLe, tR0, tR1;
    integer checks, failures;

    rodup_pchb_1 empty (.L0(L0), .L1(L1), .Le(Le), .R0(R0), .R1(R1), .Re(Re), .RN(RN));
    rodup_pchbt_1 token (.L0(L0), .L1(L1), .Le(tLe), .R0(tR0), .R1(tR1), .Re(Re), .RN(RN));

    // STEP AND CHECK
    task step(input [3:0] value);
        begin
            {L0, L1, Re, RN} = value;
            #2;
        end
    endtask

    task expect(input [8*8-1:0] name, input [2:0] actual, input [2:0] wanted);
        begin
            checks = checks + 1;
            if (actual !== wanted) begin
                failures = failures + 1;
                $display("FAIL %0s at %0t: R0 R1 Le = %b, expected %b", name, $time, actual, wanted);
            end
        end
    endtask

    initial begin
        checks = 0;
        failures = 0;

        // rodup_pchb_1 through the characteriser's handshake sequence
        step(4'b1010);  expect("empty", {R0, R1, Le}, 3'b001);
        step(4'b1011);  expect("empty", {R0, R1, Le}, 3'b100);
        step(4'b1001);  expect("empty", {R0, R1, Le}, 3'b000);
        step(4'b0001);  expect("empty", {R0, R1, Le}, 3'b001);
        step(4'b0011);  expect("empty", {R0, R1, Le}, 3'b001);
        step(4'b0111);  expect("empty", {R0, R1, Le}, 3'b010);
        step(4'b0011);  expect("empty", {R0, R1, Le}, 3'b010);
        step(4'b0001);  expect("empty", {R0, R1, Le}, 3'b001);
        step(4'b1001);  expect("empty", {R0, R1, Le}, 3'b001);
        step(4'b1011);  expect("empty", {R0, R1, Le}, 3'b100);
        step(4'b0011);  expect("empty", {R0, R1, Le}, 3'b100);
        step(4'b0001);  expect("empty", {R0, R1, Le}, 3'b001);
        step(4'b0101);  expect("empty", {R0, R1, Le}, 3'b001);
        step(4'b0111);  expect("empty", {R0, R1, Le}, 3'b010);
        step(4'b0110);  expect("empty", {R0, R1, Le}, 3'b001);
        step(4'b0111);  expect("empty", {R0, R1, Le}, 3'b010);
        step(4'b0101);  expect("empty", {R0, R1, Le}, 3'b000);
        step(4'b0001);  expect("empty", {R0, R1, Le}, 3'b001);
        step(4'b0011);  expect("empty", {R0, R1, Le}, 3'b001);
        step(4'b1011);  expect("empty", {R0, R1, Le}, 3'b100);
        step(4'b1010);  expect("empty", {R0, R1, Le}, 3'b001);

        // rodup_pchbt_1 through its own sequence
        step(4'b0000);  expect("token", {tR0, tR1, tLe}, 3'b100);
        step(4'b0001);  expect("token", {tR0, tR1, tLe}, 3'b001);
        step(4'b0101);  expect("token", {tR0, tR1, tLe}, 3'b001);
        step(4'b0111);  expect("token", {tR0, tR1, tLe}, 3'b010);
        step(4'b0011);  expect("token", {tR0, tR1, tLe}, 3'b010);
        step(4'b0001);  expect("token", {tR0, tR1, tLe}, 3'b001);
        step(4'b1001);  expect("token", {tR0, tR1, tLe}, 3'b001);
        step(4'b1011);  expect("token", {tR0, tR1, tLe}, 3'b100);
        step(4'b0011);  expect("token", {tR0, tR1, tLe}, 3'b100);
        step(4'b0001);  expect("token", {tR0, tR1, tLe}, 3'b001);
        step(4'b0011);  expect("token", {tR0, tR1, tLe}, 3'b001);
        step(4'b1011);  expect("token", {tR0, tR1, tLe}, 3'b100);
        step(4'b1001);  expect("token", {tR0, tR1, tLe}, 3'b000);
        step(4'b0001);  expect("token", {tR0, tR1, tLe}, 3'b001);
        step(4'b0011);  expect("token", {tR0, tR1, tLe}, 3'b001);
        step(4'b0111);  expect("token", {tR0, tR1, tLe}, 3'b010);
        step(4'b0110);  expect("token", {tR0, tR1, tLe}, 3'b100);
        step(4'b0111);  expect("token", {tR0, tR1, tLe}, 3'b100);
        step(4'b0101);  expect("token", {tR0, tR1, tLe}, 3'b000);
        step(4'b0001);  expect("token", {tR0, tR1, tLe}, 3'b001);
        step(4'b0000);  expect("token", {tR0, tR1, tLe}, 3'b100);

        // UNKNOWN INPUTS
        // Empty with Re high, an unknown L1 may pass to R1 and lower Le,
        // but cannot move R0.
        step(4'b0011);  expect("empty", {R0, R1, Le}, 3'b001);
        L1 = 1'bx;
        #2;             expect("empty x", {R0, R1, Le}, 3'b0xx);

        // An unknown reset leaves a cleared rail and a raised Le of rodup_pchb_1 alone.
        step(4'b0010);
        {L0, L1, Re, RN} = 4'b001x;
        #2;             expect("empty x", {R0, R1, Le}, 3'b001);
                        expect("token x", {tR0, tR1, tLe}, 3'b100);

        // An unknown Re cannot move an empty buffer with Le high, but may
        // precharge a held token once Le is low.
        step(4'b0010);
        step(4'b0011);  expect("empty", {R0, R1, Le}, 3'b001);
        Re = 1'bx;
        #2;             expect("empty x", {R0, R1, Le}, 3'b001);
        step(4'b1010);
        step(4'b1011);  expect("empty", {R0, R1, Le}, 3'b100);
        Re = 1'bx;
        #2;             expect("empty x", {R0, R1, Le}, 3'bx00);

        $display("models: %0d checks, %0d failed", checks, failures);
        $finish;
    end
endmodule
