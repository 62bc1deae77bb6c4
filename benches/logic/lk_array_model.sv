// Lilkeep array behavioural model

`timescale 1ns/1ps

module lk_array_model (
    input  logic        PRE_N,
    input  logic        WEN,
    input  logic        REN,
    input  logic        SAE,
    input  logic        WDE,
    input  logic [3:0]  A_Q,
    input  logic [15:0] D_Q,
    output logic [15:0] DOUT
);

    logic [15:0] cells [16];
    logic [15:0] wwl, rwl;
    logic [15:0] bl, blb;
    logic [15:0] rbl;

    // Count protocol faults that the array would suffer
    int precharge_fights = 0;
    int undriven_writes  = 0;

    initial begin
        for (int row = 0; row < 16; row++)
            cells[row] = 'x;
        rbl  = 'x;
        DOUT = 'x;
    end

    // Decode the wordlines
    always_comb
        for (int row = 0; row < 16; row++) begin
            wwl[row] = WEN & (A_Q == row);
            rwl[row] = REN & (A_Q == row);
        end

    // Drive the write bitlines
    assign bl  = WDE ? D_Q : '0;
    assign blb = WDE ? ~D_Q : '0;

    // Write the open row
    // A bit whose bitlines are equal is lost, since both pairs of the quad are pulled low.
    always @(wwl or bl or blb)
        for (int row = 0; row < 16; row++)
            if (wwl[row] !== 1'b0) begin
                for (int column = 0; column < 16; column++)
                    cells[row][column] = (bl[column] !== blb[column]) ? bl[column] : 1'bx;
                if (bl !== ~blb) begin
                    undriven_writes++;
                    $display("lk_array_model: row %0d written with undriven bitlines at %0.3f ns", row, $realtime);
                end
            end

    // Precharge and discharge the read bitlines
    // A read bitline floats and keeps its level when neither the precharge nor a cell holds it.
    always @(PRE_N or rwl) begin
        if (PRE_N !== 1'b0 && PRE_N !== 1'b1)
            rbl = 'x;
        else if (PRE_N === 1'b0 && rwl !== '0) begin
            precharge_fights++;
            $display("lk_array_model: precharge on with RWL %h at %0.3f ns", rwl, $realtime);
            rbl = 'x;
        end else if (PRE_N === 1'b0)
            rbl = '1;
        else
            for (int row = 0; row < 16; row++)
                if (rwl[row] !== 1'b0)
                    for (int column = 0; column < 16; column++)
                        if (cells[row][column] !== 1'b1)
                            rbl[column] = (cells[row][column] === 1'b0) ? 1'b0 : 1'bx;
    end

    // Sense and hold DOUT
    always @(posedge SAE)
        DOUT <= rbl;

endmodule
