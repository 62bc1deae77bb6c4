// Lilkeep sequencer and input registers

module lk_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        VDDP_OK,
    input  logic        CS,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic        PRE_N,
    output logic        WEN,
    output logic        REN_EN,
    output logic        SAE_EN,
    output logic        WDE,
    output logic [3:0]  A_Q,
    output logic [15:0] D_Q,
    output logic        BUSY
);

    // Phase codes
    // The Johnson sequence is 01, 11, 10, 00 for phases 0 to 3. Idle holds the
    // phase 3 code, since both drive the same outputs.
    localparam logic [1:0] PHASE3 = 2'b00;

    logic       power_reset_n;
    logic [1:0] release_q;
    logic       reset_n;
    logic       awake;
    logic       ready;
    logic       hold;
    logic       clear;
    logic [1:0] phase;
    logic       run;
    logic       request;
    logic       start;
    logic       capture;
    logic       phase_next0;
    logic       write_q;
    logic       write_drive;
    logic       capture_clock;
    logic       data_clock;

    // Held apart from the phase 1 decode, so that REN and WEN rise through one gate
    (* keep *) logic read_ready;
    (* keep *) logic write_ready;

    // Synchronise the reset
    // A low RST_N or VDDP_OK resets at once, and the release waits for two edges,
    // so every register leaves reset at the same edge with a whole cycle of recovery.
    assign power_reset_n = RST_N & VDDP_OK;

    always_ff @(posedge CLK or negedge power_reset_n)
        if (!power_reset_n)
            release_q <= 2'b00;
        else
            release_q <= {release_q[0], 1'b1};

    assign reset_n = release_q[1];

    // Track the edges around the reset
    // awake follows reset_n by one edge. The first edge in reset therefore holds the
    // registers that drive the array, and the second clears them, so the bitlines and
    // the row address stay put for at least a cycle while the wordline closes.
    // BUSY stays high until the edge after the release.
    always_ff @(posedge CLK)
        awake <= reset_n;

    assign ready = reset_n & awake;
    assign hold  = ~reset_n & awake;
    assign clear = ~reset_n & ~awake;

    assign request = CS & ready;
    assign start   = request & ~run;

    // Step the counter
    // The counter holds at the phase 3 code unless a request or a running access
    // moves it, and run is set for exactly the phases whose next code is not phase 3.
    assign phase_next0 = ~phase[1] & (request | run);

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            phase <= PHASE3;
            run   <= 1'b0;
        end else begin
            phase <= {phase[0], phase_next0};
            run   <= phase[0] | phase_next0;
        end

    // Register WDE
    // A decode of WDE from the counter and write_q would glitch at edge 0 of a read
    // after a write, where both change.
    always_ff @(posedge CLK)
        write_drive <= ~clear & ((start & WE) | (write_drive & (phase[0] | hold)));

    // Decode the wordline enables
    // phase[1] is low at edge 0, when phase[0], write_q and write_drive move, and the
    // ready terms are steady when phase[1] moves at edges 1 and 3. Each enable
    // therefore sees one changing input per edge. WEN needs write_drive, so no write
    // wordline can open while the write drivers hold both bitlines low.
    // REN and SAE are fired in the macro from the CLK pin, so the sequencer gives only
    // their windows: a read's phases 0 and 1 for REN, and phases 1 and 2 for SAE. Each
    // window is steady while CLK is low before its firing edge.
    assign read_ready  = phase[0] & ~write_q;
    assign write_ready = phase[0] & write_q & write_drive;

    // Capture the request
    // A_Q and D_Q clear on the second edge in reset, never at once, for the reason above.
    // The clear goes through the data and the enable. The kit's clock gates clock A_Q and
    // the write flag once an access and D_Q once a write, so that the 21 registers draw no
    // clock energy in the other cycles.
    assign capture = start | clear;

    lk_clock_gate gate_capture (.CLK(CLK), .GATE(capture), .GCLK(capture_clock));
    lk_clock_gate gate_data    (.CLK(CLK), .GATE((start & WE) | clear), .GCLK(data_clock));

    always_ff @(posedge capture_clock) begin
        write_q <= WE & ~clear;
        A_Q     <= A & {4{~clear}};
    end

    always_ff @(posedge data_clock)
        D_Q <= D & {16{~clear}};

    // Drive the outputs
    lk_output_driver   drive_pre_n (.A(run), .X(PRE_N));
    lk_output_driver   drive_busy  (.A(run | ~ready), .X(BUSY));
    lk_output_driver   drive_wde   (.A(write_drive), .X(WDE));
    lk_output_driver   drive_ren   (.A(read_ready), .X(REN_EN));
    lk_output_inverter drive_wen   (.A(~(phase[1] & write_ready)), .Y(WEN));
    lk_output_driver   drive_sae   (.A(phase[1] & ~write_q), .X(SAE_EN));

endmodule

// Output buffer, inverter and clock gate
// Synthesis replaces each instance with a kit cell.
module lk_output_driver (
    input  logic A,
    output logic X
);
    assign X = A;
endmodule

module lk_output_inverter (
    input  logic A,
    output logic Y
);
    assign Y = ~A;
endmodule

module lk_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);
    logic enable;

    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;
endmodule
