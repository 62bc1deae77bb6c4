// Lilkeep firing gate behavioural model

`timescale 1ns/1ps

// OUT rises at a CLK edge whose window EN was high while CLK was low before it, and
// falls with EN.
module lk_fire_model (
    input  logic CLK,
    input  logic EN,
    output logic OUT
);

    logic held;

    // Latch the window while CLK is low
    always_latch
        if (!CLK)
            held = EN;

    // Fire at the edge and hold until the window closes
    always @(CLK or EN or held)
        OUT = EN & ((CLK & held) | OUT);

    initial OUT = 1'b0;

endmodule
