// Lilkeep sequencer reset test

`timescale 1ns/1ps

module tb_lk_ctrl_reset;

    localparam real PERIOD = 2.0;
    localparam int  OUTPUT_BITS = 26;

    logic        CLK = 1'b0;
    logic        RST_N = 1'bx;
    logic        VDDP_OK = 1'bx;
    logic        CS = 1'b0;
    logic        WE = 1'bx;
    logic [3:0]  A = 'x;
    logic [15:0] D = 'x;
    wire         PRE_N, WEN, REN_EN, SAE_EN, WDE, BUSY;
    wire  [3:0]  A_Q;
    wire  [15:0] D_Q;

    lk_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .VDDP_OK(VDDP_OK), .CS(CS), .WE(WE), .A(A), .D(D),
        .PRE_N(PRE_N), .WEN(WEN), .REN_EN(REN_EN), .SAE_EN(SAE_EN), .WDE(WDE),
        .A_Q(A_Q), .D_Q(D_Q), .BUSY(BUSY)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // Sample every output bit and remember each one seen unknown
    wire [OUTPUT_BITS-1:0] outputs = {PRE_N, WEN, REN_EN, SAE_EN, WDE, BUSY, A_Q, D_Q};
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int samples = 0;

    function automatic string bit_name(int index);
        if (index >= 20)
            case (index)
                25: return "PRE_N";
                24: return "WEN";
                23: return "REN_EN";
                22: return "SAE_EN";
                21: return "WDE";
                default: return "BUSY";
            endcase
        else if (index >= 16)
            return $sformatf("A_Q[%0d]", index - 16);
        else
            return $sformatf("D_Q[%0d]", index);
    endfunction

    task automatic sample(string when);
        samples++;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown[index])
                    $display("UNKNOWN %s is %b %s at %0.3f ns", bit_name(index), outputs[index], when, $realtime);
                unknown[index] = 1'b1;
            end
    endtask

    // Reset from power-up with RST_N and the data inputs unknown
    // VDDP_OK falls, as the detector's output settles while VDDP rises, and holds the reset alone. The clock runs,
    // since A_Q, D_Q and WDE clear on the second clock edge in reset.
    initial begin
        $display("tb_lk_ctrl_reset: reset from power-up by VDDP_OK");
        #(0.1 * PERIOD) VDDP_OK = 1'b0;
        repeat (2) @(negedge CLK);
        sample("in reset");
        @(negedge CLK);
        sample("in reset");
        RST_N = 1'b1;
        VDDP_OK = 1'b1;

        $display("tb_lk_ctrl_reset: idle after reset");
        repeat (4) begin
            @(negedge CLK);
            sample("in idle");
        end

        $display("tb_lk_ctrl_reset: one write and one read");
        CS = 1'b1;
        WE = 1'b1;
        A  = 4'h6;
        D  = 16'h3c5a;
        @(negedge CLK);
        WE = 1'b0;
        repeat (3) begin
            @(negedge CLK);
            sample("in a write");
        end
        @(negedge CLK);
        CS = 1'b0;
        WE = 1'bx;
        A  = 'x;
        D  = 'x;
        repeat (4) begin
            sample("in a read");
            @(negedge CLK);
        end
        sample("in idle");

        $display("RESET_SAMPLES %0d", samples);
        $display("RESET_UNKNOWNS %0d", $countones(unknown));
        $display("BENCH_DONE");
        $finish;
    end

endmodule
