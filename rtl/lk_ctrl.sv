// Lilkeep sequencer and input registers

module lk_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CS,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic        PRE_N,
    output logic        WEN,
    output logic        REN,
    output logic        SAE,
    output logic        WDE,
    output logic [3:0]  A_Q,
    output logic [15:0] D_Q,
    output logic        BUSY
);

    // Phase codes
    // The Johnson sequence is 01, 11, 10, 00 for phases 0 to 3. Idle holds the
    // phase 3 code, since both drive the same outputs.
    localparam logic [1:0] PHASE3 = 2'b00;

    logic [1:0] phase;
    logic       run;
    logic       start;
    logic       phase_next0;
    logic       capture;
    logic       write_q;
    logic       write_drive;
    logic       sense;

    // Held apart from the phase 1 decode, so that REN and WEN rise through one gate
    (* keep *) logic read_ready;
    (* keep *) logic write_ready;

    assign start = CS & ~run;

    // Step the counter
    // The counter holds at the phase 3 code unless a request or a running access
    // moves it, and run is set for exactly the phases whose next code is not phase 3.
    assign phase_next0 = ~phase[1] & (CS | run);

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            phase <= PHASE3;
            run   <= 1'b0;
        end else begin
            phase <= {phase[0], phase_next0};
            run   <= phase[0] | phase_next0;
        end

    // Register WDE and SAE
    // A decode of WDE from the counter and write_q would glitch at edge 0 of a read
    // after a write, where both change. SAE is REN one cycle later, which keeps the
    // inverter of the falling counter bit out of the clock-to-SAE path.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            write_drive <= 1'b0;
            sense       <= 1'b0;
        end else begin
            write_drive <= (start & WE) | (write_drive & phase[0]);
            sense       <= REN;
        end

    // Decode the wordline enables
    // phase[1] is low at edge 0, when phase[0] and write_q both move, and the
    // ready terms are steady when phase[1] moves at edges 1 and 3. Each enable
    // therefore sees one changing input per edge.
    assign read_ready  = phase[0] & ~write_q;
    assign write_ready = phase[0] & write_q;

    // Capture the request
    // A_Q and write_q clear on the clock while RST_N is low, never at once. An
    // asynchronous clear would move the row address while a wordline enable is
    // still falling, and could pulse another row.
    assign capture = start | ~RST_N;

    always_ff @(posedge CLK)
        if (capture) begin
            write_q <= WE & RST_N;
            A_Q     <= A & {4{RST_N}};
        end

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            D_Q <= '0;
        else if (start & WE)
            D_Q <= D;

    // Drive the outputs
    lk_output_driver   drive_pre_n (.A(run), .X(PRE_N));
    lk_output_driver   drive_busy  (.A(run), .X(BUSY));
    lk_output_driver   drive_wde   (.A(write_drive), .X(WDE));
    lk_output_inverter drive_ren   (.A(~(phase[1] & read_ready)), .Y(REN));
    lk_output_inverter drive_wen   (.A(~(phase[1] & write_ready)), .Y(WEN));
    lk_output_driver   drive_sae   (.A(sense), .X(SAE));

endmodule

// Output buffer and inverter
// Synthesis replaces each instance with a sized kit cell.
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
