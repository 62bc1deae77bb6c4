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
    logic       sync_clock;
    logic       state_clock;
    logic       synced;
    logic       cs_buffered;

    // Held apart from the phase 1 decode, so that REN and WEN rise through one gate
    (* keep *) logic read_ready;
    (* keep *) logic write_ready;

    // Synchronise the reset
    // A low RST_N or VDDP_OK resets at once, and the release waits for two edges,
    // so every register leaves reset at the same edge with a whole cycle of recovery.
    // The synchroniser's own clock gate stops once release_q and awake are all set,
    // since none of them can move again until the next reset.
    assign power_reset_n = RST_N & VDDP_OK;
    assign synced        = release_q[0] & release_q[1] & awake;

    lk_clock_gate gate_sync (.CLK(CLK), .GATE(~synced), .GCLK(sync_clock));

    always_ff @(posedge sync_clock or negedge power_reset_n)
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
    always_ff @(posedge sync_clock)
        awake <= reset_n;

    assign ready = reset_n & awake;
    assign hold  = ~reset_n & awake;
    assign clear = ~reset_n & ~awake;

    // Buffer the request
    // CS reaches the counter through two gates, too short a path for hold at the flow's
    // corners, and the kept buffer gives it that delay. Hold repair would put a delay cell
    // there instead, and a request raised half a cycle ahead of its edge, as at 1 GHz,
    // would then miss the edge at tt.
    lk_input_buffer buffer_cs (.A(CS), .X(cs_buffered));

    assign request = cs_buffered & ready;
    assign start   = request & ~run;

    // Step the counter
    // The counter holds at the phase 3 code unless a request or a running access
    // moves it. run is high in phases 0 to 2 and is decoded from the counter, which
    // moves one bit per edge, so it never glitches.
    // The counter and WDE's register are clocked through a gate that is open while a
    // request, an access, WDE or a reset is in hand. No register is then left on CLK
    // itself, so the flow builds no clock tree.
    assign run         = phase[0] | phase[1];
    assign phase_next0 = ~phase[1] & (request | run);

    lk_clock_gate gate_state (.CLK(CLK), .GATE(request | run | write_drive | ~ready), .GCLK(state_clock));

    always_ff @(posedge state_clock or negedge reset_n)
        if (!reset_n)
            phase <= PHASE3;
        else
            phase <= {phase[0], phase_next0};

    // Register WDE
    // A decode of WDE from the counter and write_q would glitch at edge 0 of a read
    // after a write, where both change.
    always_ff @(posedge state_clock)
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

// Input buffer, output buffer, inverter and clock gate
// Synthesis replaces each instance with a kit cell.
module lk_input_buffer (
    input  logic A,
    output logic X
);
    assign X = A;
endmodule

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
