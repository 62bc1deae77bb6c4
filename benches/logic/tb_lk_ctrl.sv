// Lilkeep sequencer testbench

`timescale 1ns/1ps

module tb_lk_ctrl;

    localparam real PERIOD = 2.0;
    localparam real SLACK = 0.1 * PERIOD;
    localparam real SETTLE = 0.01;
    localparam int  DATA_SEED = 1607;
    localparam int  ACCEPT_CYCLES = 8;

    typedef enum int {
        DATA_READBACK,
        PRECHARGE_BEFORE_WORDLINE,
        PRECHARGE_AFTER_WORDLINE,
        SENSE_AFTER_WORDLINE,
        WRITE_DRIVE_COVER,
        ENABLE_PULSE_WIDTH,
        PHASE_OUTPUTS,
        IDLE_OUTPUTS,
        BACK_TO_BACK,
        BUSY_IGNORE,
        RESET_PHASE0,
        RESET_PHASE1,
        RESET_PHASE2,
        RESET_PHASE3,
        RESET_OUTPUTS,
        WORDLINE_DRIVEN,
        ISOLATED_REQUEST,
        RELEASE_REQUEST,
        ARRAY_CLEAN,
        CHECK_COUNT
    } check_id;

    function automatic string check_name(check_id id);
        case (id)
            DATA_READBACK:             return "data_readback";
            PRECHARGE_BEFORE_WORDLINE: return "precharge_before_wordline";
            PRECHARGE_AFTER_WORDLINE:  return "precharge_after_wordline";
            SENSE_AFTER_WORDLINE:      return "sense_after_wordline";
            WRITE_DRIVE_COVER:         return "write_drive_cover";
            ENABLE_PULSE_WIDTH:        return "enable_pulse_width";
            PHASE_OUTPUTS:             return "phase_outputs";
            IDLE_OUTPUTS:              return "idle_outputs";
            BACK_TO_BACK:              return "back_to_back";
            BUSY_IGNORE:               return "busy_ignore";
            RESET_PHASE0:              return "reset_phase0";
            RESET_PHASE1:              return "reset_phase1";
            RESET_PHASE2:              return "reset_phase2";
            RESET_PHASE3:              return "reset_phase3";
            RESET_OUTPUTS:             return "reset_outputs";
            WORDLINE_DRIVEN:           return "wordline_driven";
            ISOLATED_REQUEST:          return "isolated_request";
            RELEASE_REQUEST:           return "release_request";
            ARRAY_CLEAN:               return "array_clean";
            default:                   return "unknown";
        endcase
    endfunction

    int evaluated [CHECK_COUNT];
    int failed    [CHECK_COUNT];

    task automatic check(check_id id, bit ok, string message);
        evaluated[id]++;
        if (!ok) begin
            failed[id]++;
            $display("FAIL %s at %0.3f ns: %s", check_name(id), $realtime, message);
        end
    endtask

    // Device and array
    logic        CLK = 1'b0;
    logic        RST_N = 1'bx;
    logic        VDDP_OK = 1'b1;
    logic        CS = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    wire         PRE_N, WEN, REN_EN, SAE_EN, WDE, BUSY;
    wire         REN, SAE;
    wire  [3:0]  A_Q;
    wire  [15:0] D_Q;
    wire  [15:0] DOUT;

    lk_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .VDDP_OK(VDDP_OK), .CS(CS), .WE(WE), .A(A), .D(D),
        .PRE_N(PRE_N), .WEN(WEN), .REN_EN(REN_EN), .SAE_EN(SAE_EN), .WDE(WDE),
        .A_Q(A_Q), .D_Q(D_Q), .BUSY(BUSY)
    );

    // Fire REN and SAE from CLK in their windows, as the macro does
    lk_fire_model fire_ren (.CLK(CLK), .EN(REN_EN), .OUT(REN));
    lk_fire_model fire_sae (.CLK(CLK), .EN(SAE_EN), .OUT(SAE));

    lk_array_model array (
        .PRE_N(PRE_N), .WEN(WEN), .REN(REN), .SAE(SAE), .WDE(WDE),
        .A_Q(A_Q), .D_Q(D_Q), .DOUT(DOUT)
    );

    // Rising edges fall at PERIOD/2 + k PERIOD
    always #(PERIOD / 2) CLK = ~CLK;

    function automatic int edge_of(real time_ns);
        return $rtoi((time_ns - PERIOD / 2) / PERIOD + 0.25);
    endfunction

    // Reference sequencer and scoreboard
    int          ref_phase = -1;
    logic        ref_we;
    logic [3:0]  ref_addr;
    logic [15:0] ref_data;
    real         access_start = -1e9;
    int          access_count = 0;
    logic [15:0] expected [16];
    bit          known [16];
    logic [15:0] old_expected;
    bit          old_known;
    logic [15:0] read_expected;
    bit          read_known;

    // Reference reset synchroniser
    // The reset is asserted at once and released through two edges, and requests
    // are taken from the edge after the release.
    wire        power_ok = RST_N === 1'b1 && VDDP_OK === 1'b1;
    logic [1:0] ref_release = '0;
    logic       ref_awake = 1'b0;
    wire        ref_ready = ref_release[1] && ref_awake;

    always @(posedge CLK or negedge RST_N or negedge VDDP_OK)
        if (RST_N !== 1'b1 || VDDP_OK !== 1'b1)
            ref_release <= '0;
        else
            ref_release <= {ref_release[0], 1'b1};

    always @(posedge CLK)
        ref_awake <= ref_release[1];

    always @(posedge CLK)
        if (ref_release[1] && power_ok) begin
            if (ref_phase >= 0 && ref_phase < 3)
                ref_phase++;
            else if (CS && ref_ready) begin
                ref_phase    = 0;
                ref_we       = WE;
                ref_addr     = A;
                access_start = $realtime;
                access_count++;
                if (WE) begin
                    ref_data       = D;
                    old_expected   = expected[A];
                    old_known      = known[A];
                    expected[A]    = D;
                    known[A]       = 1'b1;
                end else begin
                    read_expected = expected[A];
                    read_known    = known[A];
                end
            end else
                ref_phase = -1;
        end

    // Settle the scoreboard when reset cuts an access
    // A write cut in phase 0 never reached the row, one cut in phase 1 leaves it unknown.
    always @(negedge RST_N or negedge VDDP_OK) begin
        if (ref_phase >= 0 && ref_we === 1'b1) begin
            if (ref_phase == 0) begin
                expected[ref_addr] = old_expected;
                known[ref_addr]    = old_known;
            end else if (ref_phase == 1)
                known[ref_addr] = 1'b0;
        end
        ref_phase = -1;
    end

    // Compare the outputs with the phase table at mid-cycle
    // REN and SAE are the fired signals, and REN_EN and SAE_EN their windows.
    function automatic bit outputs_are(bit pre_n, bit wen, bit ren, bit sae, bit wde, bit busy,
                                       bit ren_en, bit sae_en);
        return PRE_N === pre_n && WEN === wen && REN === ren && SAE === sae
            && WDE === wde && BUSY === busy && REN_EN === ren_en && SAE_EN === sae_en;
    endfunction

    // WDE may hold for one edge in reset, and is checked by the reset tasks.
    always @(negedge CLK)
        if (!power_ok)
            check(RESET_OUTPUTS, PRE_N === 1'b0 && WEN === 1'b0 && REN === 1'b0 && SAE === 1'b0 && BUSY === 1'b1
                  && REN_EN === 1'b0 && SAE_EN === 1'b0,
                  $sformatf("in reset: PRE_N %b WEN %b REN %b (window %b) SAE %b (window %b) BUSY %b",
                            PRE_N, WEN, REN, REN_EN, SAE, SAE_EN, BUSY));
        else if (ref_phase < 0)
            check(IDLE_OUTPUTS, outputs_are(0, 0, 0, 0, 0, !ref_ready, 0, 0),
                  $sformatf("ready %b: PRE_N %b WEN %b REN %b (window %b) SAE %b (window %b) WDE %b BUSY %b",
                            ref_ready, PRE_N, WEN, REN, REN_EN, SAE, SAE_EN, WDE, BUSY));
        else begin
            bit ok;
            case (ref_phase)
                0: ok = outputs_are(1, 0, 0, 0, ref_we, 1, !ref_we, 0);
                1: ok = outputs_are(1, ref_we, !ref_we, 0, ref_we, 1, !ref_we, !ref_we);
                2: ok = outputs_are(1, 0, 0, !ref_we, ref_we, 1, 0, !ref_we);
                default: ok = outputs_are(0, 0, 0, 0, 0, 0, 0, 0);
            endcase
            ok &= A_Q === ref_addr;
            if (ref_we)
                ok &= D_Q === ref_data;
            check(PHASE_OUTPUTS, ok,
                  $sformatf("phase %0d write %b: PRE_N %b WEN %b REN %b (window %b) SAE %b (window %b) WDE %b BUSY %b A_Q %h D_Q %h",
                            ref_phase, ref_we, PRE_N, WEN, REN, REN_EN, SAE, SAE_EN, WDE, BUSY, A_Q, D_Q));
            if (ref_phase == 3 && !ref_we && read_known)
                check(DATA_READBACK, DOUT === read_expected,
                      $sformatf("row %0d read %h, expected %h", ref_addr, DOUT, read_expected));
        end

    // Record the edges of every enable
    real pre_n_rise = -1e9, pre_n_fall = -1e9;
    real ren_rise = -1e9, ren_fall = -1e9;
    real wen_rise = -1e9, wen_fall = -1e9;
    real sae_rise = -1e9, sae_fall = -1e9;
    real wde_rise = -1e9, wde_fall = -1e9;
    int  busy_rises = 0;
    int  busy_rise_edge [64];

    always @(posedge PRE_N) pre_n_rise = $realtime;
    always @(negedge PRE_N) pre_n_fall = $realtime;
    always @(posedge REN)   ren_rise = $realtime;
    always @(negedge REN)   ren_fall = $realtime;
    always @(posedge WEN)   wen_rise = $realtime;
    always @(negedge WEN)   wen_fall = $realtime;
    always @(posedge SAE)   sae_rise = $realtime;
    always @(negedge SAE)   sae_fall = $realtime;
    always @(posedge WDE)   wde_rise = $realtime;
    always @(negedge WDE)   wde_fall = $realtime;

    always @(posedge BUSY)
        if (power_ok && busy_rises < 64) begin
            busy_rise_edge[busy_rises] = edge_of($realtime);
            busy_rises++;
        end

    // Check edge order once each edge has settled
    // Every check waits SETTLE so that edges of the same instant are all recorded.
    always @(posedge REN or posedge WEN) begin
        real rise;
        rise = $realtime;
        #SETTLE;
        if (power_ok)
            check(PRECHARGE_BEFORE_WORDLINE,
                  PRE_N === 1'b1 && pre_n_rise > pre_n_fall && rise - pre_n_rise >= PERIOD - SLACK,
                  $sformatf("wordline enable rose %0.3f ns after PRE_N", rise - pre_n_rise));
    end

    always @(negedge PRE_N) begin
        #SETTLE;
        if (power_ok) begin
            real last_fall;
            last_fall = (ren_rise > wen_rise) ? ren_fall : wen_fall;
            check(PRECHARGE_AFTER_WORDLINE,
                  REN === 1'b0 && WEN === 1'b0 && ren_fall >= ren_rise && wen_fall >= wen_rise
                  && pre_n_fall - last_fall >= PERIOD - SLACK,
                  $sformatf("PRE_N fell %0.3f ns after the wordline enable", pre_n_fall - last_fall));
        end
    end

    always @(posedge SAE) begin
        #SETTLE;
        if (power_ok)
            check(SENSE_AFTER_WORDLINE,
                  REN === 1'b0 && ref_we === 1'b0 && ren_rise >= access_start
                  && ren_fall >= ren_rise && sae_rise >= ren_fall,
                  $sformatf("SAE rose with REN %b, write %b, REN fell %0.3f ns before",
                            REN, ref_we, sae_rise - ren_fall));
    end

    // A write wordline enable must never rise without the write drivers, in reset or not
    always @(posedge WEN)
        check(WORDLINE_DRIVEN, WDE === 1'b1, $sformatf("WEN rose with WDE %b", WDE));

    always @(posedge WEN) begin
        #SETTLE;
        if (power_ok)
            check(WRITE_DRIVE_COVER,
                  WDE === 1'b1 && wde_rise > wde_fall && wen_rise - wde_rise >= PERIOD - SLACK,
                  $sformatf("WEN rose %0.3f ns after WDE", wen_rise - wde_rise));
    end

    always @(negedge WDE) begin
        #SETTLE;
        if (power_ok)
            check(WRITE_DRIVE_COVER,
                  WEN === 1'b0 && wen_rise >= access_start && wen_fall >= wen_rise
                  && wde_fall - wen_fall >= PERIOD - SLACK,
                  $sformatf("WDE fell %0.3f ns after WEN", wde_fall - wen_fall));
    end

    task automatic check_width(real rise, real fall, string signal);
        check(ENABLE_PULSE_WIDTH, fall - rise >= PERIOD - SLACK && fall - rise <= PERIOD + SLACK,
              $sformatf("%s high for %0.3f ns", signal, fall - rise));
    endtask

    always @(negedge REN) begin #SETTLE; if (power_ok) check_width(ren_rise, ren_fall, "REN"); end
    always @(negedge WEN) begin #SETTLE; if (power_ok) check_width(wen_rise, wen_fall, "WEN"); end
    always @(negedge SAE) begin #SETTLE; if (power_ok) check_width(sae_rise, sae_fall, "SAE"); end

    // Stimulus
    int data_seed = DATA_SEED;

    function automatic logic [15:0] random_word();
        return $random(data_seed);
    endfunction

    // Present a request at a falling edge and return at the falling edge after it is taken
    task automatic request(input logic we, input logic [3:0] addr, input logic [15:0] data);
        int count_before;
        count_before = access_count;
        CS = 1'b1;
        WE = we;
        A  = addr;
        D  = data;
        for (int cycle = 0; cycle < ACCEPT_CYCLES && access_count == count_before; cycle++) begin
            @(posedge CLK);
            #SETTLE;
        end
        @(negedge CLK);
    endtask

    task automatic idle(int cycles);
        CS = 1'b0;
        WE = 1'bx;
        A  = 'x;
        D  = 'x;
        repeat (cycles) @(negedge CLK);
    endtask

    task automatic single(input logic we, input logic [3:0] addr, input logic [15:0] data);
        request(we, addr, data);
        idle(4);
    endtask

    // Run requests with CS held high and check that they start every fourth edge
    // Row k of the burst is rows[4k+3:4k], and bit k of writes makes it a write.
    task automatic burst(input int count, input logic [15:0] writes, input logic [63:0] rows);
        int first_rise, first_edge;
        bit ok;
        first_rise = busy_rises;
        first_edge = edge_of($realtime + PERIOD / 2);
        for (int k = 0; k < count; k++)
            request(writes[k], rows[4 * k +: 4], random_word());
        idle(4);
        ok = busy_rises == first_rise + count;
        for (int k = 0; k < count && ok; k++)
            ok = busy_rise_edge[first_rise + k] == first_edge + 4 * k;
        check(BACK_TO_BACK, ok, $sformatf("%0d starts for %0d requests, first at edge %0d",
                                          busy_rises - first_rise, count, busy_rise_edge[first_rise] - first_edge));
    endtask

    // Present a second request at edges 1 to 3 of an access, which must leave no trace
    task automatic ignored_request(input logic we, input logic [3:0] addr, input logic [3:0] other_addr);
        logic [15:0] data_before;
        int rises_before;
        bit ok;
        request(we, addr, random_word());
        data_before  = D_Q;
        rises_before = busy_rises;
        CS = 1'b1;
        WE = !we;
        A  = other_addr;
        D  = random_word();
        ok = 1'b1;
        repeat (3) begin
            @(negedge CLK);
            ok &= A_Q === addr && D_Q === data_before;
        end
        idle(2);
        ok &= busy_rises == rises_before && BUSY === 1'b0 && A_Q === addr;
        check(BUSY_IGNORE, ok, $sformatf("A_Q %h D_Q %h after %0d extra starts",
                                         A_Q, D_Q, busy_rises - rises_before));
        idle(2);
    endtask

    // Pull RST_N low in the middle of a phase and check that the outputs go idle
    // The wordline enables fall at once, while WDE, D_Q and the row address hold
    // through the next edge and clear on the one after, so the open row closes on
    // steady bitlines. A reset in phase 1 of a read can still turn the precharge on
    // while the read wordline falls, so precharge fights in reset are kept apart
    // from those of normal operation. An undriven write counts everywhere.
    int reset_fights = 0;
    int power_undriven = 0;

    task automatic reset_in_phase(input int phase, input logic we, input logic [3:0] addr);
        bit ok;
        int fights_before;
        logic [15:0] data_before;
        logic wde_before;
        request(we, addr, random_word());
        CS = 1'b0;
        repeat (phase) @(negedge CLK);
        #(0.3 * PERIOD);
        fights_before = array.precharge_fights;
        data_before   = D_Q;
        wde_before    = WDE;
        RST_N = 1'b0;
        #(0.05 * PERIOD);
        reset_fights += array.precharge_fights - fights_before;
        ok = PRE_N === 1'b0 && WEN === 1'b0 && REN === 1'b0 && SAE === 1'b0 && BUSY === 1'b1
             && REN_EN === 1'b0 && SAE_EN === 1'b0 && WDE === wde_before && A_Q === addr && D_Q === data_before;
        @(negedge CLK);
        ok &= WDE === wde_before && A_Q === addr && D_Q === data_before;
        @(negedge CLK);
        ok &= outputs_are(0, 0, 0, 0, 0, 1, 0, 0) && A_Q === '0 && D_Q === '0;
        check(check_id'(RESET_PHASE0 + phase), ok,
              $sformatf("write %b: PRE_N %b WEN %b REN %b SAE %b WDE %b BUSY %b A_Q %h D_Q %h",
                        we, PRE_N, WEN, REN, SAE, WDE, BUSY, A_Q, D_Q));
        RST_N = 1'b1;
        idle(4);
    endtask

    // Release a reset just ahead of a clock edge with a write request held on the inputs
    // The release edge sets the first synchroniser flop, the next edge releases the
    // sequencer and the one after sets awake. BUSY must stay high until then, and the
    // held request must start a whole access at the edge after BUSY falls.
    int wen_rises = 0;
    int ren_rises = 0;

    always @(posedge WEN) wen_rises++;
    always @(posedge REN) ren_rises++;

    task automatic release_with_request(input bit by_detector, input logic [3:0] addr, input check_id id);
        bit ok;
        int enables_before, count_before, release_edge, fall_edge, start_edge;
        if (by_detector)
            VDDP_OK = 1'b0;
        else
            RST_N = 1'b0;
        CS = 1'b1;
        WE = 1'b1;
        A  = addr;
        D  = random_word();
        enables_before = wen_rises + ren_rises;
        count_before   = access_count;
        ok = 1'b1;
        repeat (4) begin
            @(negedge CLK);
            ok &= BUSY === 1'b1 && WEN === 1'b0 && REN === 1'b0 && PRE_N === 1'b0;
        end
        ok &= wen_rises + ren_rises == enables_before && access_count == count_before;

        // Release 20 ps ahead of an edge
        @(posedge CLK);
        #(PERIOD - 0.02);
        release_edge = edge_of($realtime + 0.02);
        if (by_detector)
            VDDP_OK = 1'b1;
        else
            RST_N = 1'b1;
        @(negedge BUSY);
        fall_edge = edge_of($realtime);
        wait (access_count != count_before);
        start_edge = edge_of($realtime);
        @(negedge CLK);
        CS = 1'b0;
        WE = 1'bx;
        ok &= BUSY === 1'b1 && WDE === 1'b1 && A_Q === addr;
        repeat (4) @(negedge CLK);
        check(id, ok && fall_edge == release_edge + 2 && start_edge == release_edge + 3,
              $sformatf("BUSY fell %0d edges after the release and the access started %0d edges after it",
                        fall_edge - release_edge, start_edge - release_edge));
    endtask

    initial begin
        $display("tb_lk_ctrl: reset");
        #0.1 RST_N = 1'b0;
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;
        idle(2);

        // Forget the array faults of power-up, when every input of the model was unknown
        reset_fights   = array.precharge_fights;
        power_undriven = array.undriven_writes;

        $display("tb_lk_ctrl: write and read every row");
        for (int row = 0; row < 16; row++)
            single(1'b1, row, random_word());
        for (int row = 0; row < 16; row++)
            single(1'b0, row, random_word());

        $display("tb_lk_ctrl: back-to-back accesses");
        burst(8, 16'b0000_0000_0010_0101, 64'h0000_0000_0776_5655);
        burst(6, 16'b0, 64'h0000_0000_0065_4321);

        $display("tb_lk_ctrl: requests while busy");
        ignored_request(1'b0, 3, 9);
        single(1'b0, 9, random_word());
        ignored_request(1'b1, 10, 11);
        single(1'b0, 10, random_word());

        $display("tb_lk_ctrl: reset in every phase");
        for (int phase = 0; phase < 4; phase++) begin
            reset_in_phase(phase, 1'b1, 12 + phase);
            reset_in_phase(phase, 1'b0, 12 + phase);
        end

        $display("tb_lk_ctrl: requests while isolated and at the release of a reset");
        release_with_request(1'b1, 4'd5, ISOLATED_REQUEST);
        release_with_request(1'b0, 4'd6, RELEASE_REQUEST);
        release_with_request(1'b1, 4'd7, ISOLATED_REQUEST);
        release_with_request(1'b0, 4'd8, RELEASE_REQUEST);

        $display("tb_lk_ctrl: final read of every row");
        for (int row = 0; row < 16; row++)
            if (!known[row])
                single(1'b1, row, random_word());
        for (int row = 0; row < 16; row++) begin
            request(1'b0, row, random_word());
        end
        idle(4);

        $display("tb_lk_ctrl: array faults at power-up: undriven writes %0d, and in reset: precharge fights %0d",
                 power_undriven, reset_fights);
        check(ARRAY_CLEAN, array.precharge_fights == reset_fights && array.undriven_writes == power_undriven,
              $sformatf("outside reset: precharge fights %0d, after power-up: undriven writes %0d",
                        array.precharge_fights - reset_fights, array.undriven_writes - power_undriven));

        for (int id = 0; id < CHECK_COUNT; id++)
            $display("CHECK %s %0d %0d", check_name(check_id'(id)), evaluated[id], failed[id]);
        $display("BENCH_DONE");
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #(2000 * PERIOD);
        $display("TIMEOUT at %0.3f ns", $realtime);
        $finish;
    end

endmodule
