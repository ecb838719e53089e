// Channel controller

module controller (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        POL,
    input  logic        DEC,
    input  logic [2:0]  GEAR,
    output logic [13:0] E1,
    output logic [13:0] E2,
    output logic        FIRE,
    output logic        BAND_UP,
    output logic        BAND_DN,
    output logic        CMP_CLK,
    output logic        RET_N,
    output logic        RET_P,
    output logic [2:0]  RATIO,
    output logic        DIR
);

    localparam logic [2:0] TOP = 3'd6;
    localparam logic [2:0] OFF = 3'd7;

    // Judged firing-side fires in a row that show a ratio cannot carry its load
    // A ratio with 1.5 to 2 times the load's charge still needs about 15 fires to pull in the few mV
    // that a start or a load step leaves, and every one of them ends on the firing side.
    localparam logic [3:0] STRONG_FIRES = 4'd15;

    // Buffer the clock for the register bank
    // A kit clock buffer is placed by hand: the CLK pin comes through a source resistance with
    // slow edges, and toggling registers fed directly from it double-toggle at the falling edge.
    logic clk_buffered;
    sky130_fd_sc_hd__clkbuf_4 clock_buffer (.A(CLK), .X(clk_buffered));

    // Synchronise reset release
    logic [1:0] reset_sync;
    always_ff @(negedge clk_buffered or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], RST_N};
    wire reset_n = reset_sync[1];

    // Gate the comparator clock
    // The enable only moves on CLK falling, so the AND cannot cut a high pulse.
    assign CMP_CLK = clk_buffered & reset_n;

    // Synchronise POL
    // Left without reset, so that it holds the host's POL by the time reset is released.
    // It runs on CLK rising, half a cycle ahead of the logic that reads it.
    logic [1:0] pol_sync;
    always_ff @(posedge clk_buffered) pol_sync <= {pol_sync[0], POL};

    // Declare the decision state
    logic [4:0] cycle;
    logic [3:0] strong_count;
    logic [2:0] window_fires;
    logic [3:0] block_count;
    logic [2:0] home;
    logic       judge, probe, weak_request, band_passed;
    logic       closed, polarity;
    logic       seek, fresh, precondition, precondition_busy;

    // Classify the sample
    wire running = closed;
    wire band_sample = BAND_UP | BAND_DN;
    wire one_band = BAND_UP ^ BAND_DN;
    wire valid = running & ~FIRE;
    wire regulate = valid & ~band_sample & ~seek;
    wire firing_side = DEC ~^ DIR;
    wire pending = pol_sync[1] ^ polarity;
    wire window_end = &cycle;

    // Read the band samples
    // While seeking, both bands are armed at once, so their offsets cancel and the sample
    // compares OUT with REF itself; its result sets the direction without a gear step.
    wire found = valid & seek & BAND_UP & BAND_DN;

    // Take the direction of an end ratio from the ratio itself
    // Ratio 1 can only raise OUT and ratio 0 only lower it, so a first sample that falls on the other
    // side of REF (a start at the cell's own voltage, or the comparator's offset) would set a direction
    // in which every fire moves OUT the wrong way and drives DEC further onto the firing side.
    wire seek_dir = home == TOP ? 1'b1 : home == 3'd0 ? 1'b0 : DEC;
    wire flip = valid & ~seek & one_band & ((BAND_UP & DIR & ~DEC) | (BAND_DN & ~DIR & DEC));
    wire accept = valid & ~seek & pending & BAND_DN & ~BAND_UP & ~DEC & band_passed;

    // Pick the neighbour and the end ratio
    // The home ratio comes from the host, or from the last flip. The search only leaves it for
    // the end ratio on the firing side (1 in UP, 0 in DOWN), which needs no stack, and comes back
    // to it by a probe, so it never visits a ratio on the wrong side of OUT.
    wire [2:0] end_ratio = DIR ? TOP : 3'd0;
    wire [2:0] neighbour = DIR ? (home == 3'd0 ? home : home - 3'd1) : (home == TOP ? home : home + 3'd1);
    wire away = RATIO != home;

    // Decide the gear steps and the fire
    wire judged = regulate & judge;
    wire probe_fail = judged & probe & firing_side;
    wire strong_full = judged & ~probe & firing_side & (strong_count == STRONG_FIRES - 4'd1);
    wire weak_due = (window_end & (window_fires != 3'd7) & ~probe & (block_count == 4'd0)) | weak_request;
    wire strong_step = (probe_fail | strong_full) & (RATIO != end_ratio);
    wire weak_step = valid & ~seek & weak_due & away & ~flip & ~accept & ~probe_fail & ~strong_full;
    wire shift = strong_step | weak_step | flip;
    wire [2:0] next_ratio = flip ? neighbour : strong_step ? end_ratio : home;
    wire fire_next = regulate & firing_side & ~shift;

    // Mark the ratios with a series phase
    // 1/4 and 1/3 stack in phase 1 and 2/3 and 3/4 in phase 2.
    function automatic logic series(input logic [2:0] code);
        return code == 3'd1 || code == 3'd2 || code == 3'd4 || code == 3'd5;
    endfunction

    // Register the decisions on CLK falling
    always_ff @(negedge clk_buffered or negedge reset_n)
        if (!reset_n) begin
            cycle <= '0;
            FIRE <= 1'b0;
            BAND_UP <= 1'b0;
            BAND_DN <= 1'b0;
            RATIO <= '0;
            DIR <= 1'b0;
            home <= '0;
            strong_count <= '0;
            window_fires <= '0;
            block_count <= '0;
            judge <= 1'b0;
            probe <= 1'b0;
            weak_request <= 1'b0;
            band_passed <= 1'b0;
            seek <= 1'b0;
            fresh <= 1'b0;
            precondition <= 1'b0;
            precondition_busy <= 1'b0;
        end else begin
            cycle <= cycle + 5'd1;
            FIRE <= fire_next;

            // Announce every fourth sample as a band sample
            // While a POL change is pending the two bands alternate. While seeking, every
            // sample is a band sample with both bands armed.
            BAND_UP <= running & (seek | ((cycle[1:0] == 2'd2) & (pending ? cycle[2] : DIR)));
            BAND_DN <= running & (seek | ((cycle[1:0] == 2'd2) & ~(pending ? cycle[2] : DIR)));
            if (band_sample) band_passed <= valid & pending & BAND_UP & ~BAND_DN & DEC;

            // Load the host's gear, then step it
            if (!running) begin
                RATIO <= GEAR == OFF ? TOP : GEAR;
                home <= GEAR == OFF ? TOP : GEAR;
                seek <= 1'b1;
            end else begin
                if (found) begin
                    DIR <= seek_dir;
                    seek <= 1'b0;
                end
                if (shift) RATIO <= next_ratio;
                if (flip) begin
                    home <= neighbour;
                    DIR <= ~DIR;
                end
            end

            // Precondition a series ratio
            // The first fire after a change runs only the parallel phase, which sets every capacitor
            // from a rail and OUT, so the series phase that follows keeps its plates inside the rails.
            if (!running) precondition <= series(GEAR);
            else if (shift) precondition <= series(next_ratio);
            else if (fire_next) precondition <= 1'b0;
            if (precondition & fire_next) precondition_busy <= 1'b1;
            else if (!FIRE) precondition_busy <= 1'b0;

            // Leave a new ratio's first whole fire unjudged
            // It starts from the charge that the old ratio left.
            if (shift | ~running) fresh <= 1'b1;
            else if (fire_next & ~precondition) fresh <= 1'b0;

            // Count firing-side results in a row
            if (shift | accept | ~running) strong_count <= '0;
            else if (judged) strong_count <= (firing_side & ~strong_full) ? strong_count + 4'd1 : 4'd0;

            // Mark a fire for judgement at the next valid regulation sample
            if (shift | accept | ~running) judge <= 1'b0;
            else if (fire_next) judge <= ~precondition & ~fresh;
            else if (regulate) judge <= 1'b0;

            // Track the probe back to the home ratio
            if (flip | accept | ~running) probe <= 1'b0;
            else if (weak_step) probe <= 1'b1;
            else if (judged) probe <= 1'b0;

            // Block probes for eight windows after a failed one
            if (probe_fail) block_count <= 4'd8;
            else if (window_end && block_count != 4'd0) block_count <= block_count - 4'd1;

            // Count fires in the window
            if (window_end) window_fires <= {2'b00, fire_next};
            else if (fire_next && window_fires != 3'd7) window_fires <= window_fires + 3'd1;

            // Defer a probe that falls on a stale sample by one cycle
            weak_request <= running & FIRE & weak_due & away;
        end

    // Sequence the return switch
    // One 'closed' register decoded with the polarity, so both RET switches can never be on.
    // The polarity moves only while the switch is open, a cycle before it closes, so the decode
    // cannot glitch.
    always_ff @(negedge clk_buffered or negedge reset_n)
        if (!reset_n) begin
            closed <= 1'b0;
            polarity <= 1'b0;
        end else if (accept) begin
            closed <= 1'b0;
        end else if (!closed) begin
            if (polarity != pol_sync[1]) polarity <= pol_sync[1];
            else closed <= 1'b1;
        end
    assign RET_N = closed & ~polarity;
    assign RET_P = closed & polarity;

    // Apply the gear on CLK rising
    // The gear only moves on an edge that decides no fire and follows a cycle without one,
    // so the next rising edge has no phase within 500 ns on either side.
    logic [2:0] applied;
    always_ff @(posedge clk_buffered or negedge reset_n)
        if (!reset_n) applied <= OFF;
        else applied <= RATIO;

    // Decode switch enables
    // Decoding after the register is safe because the enables only move 250 ns away from a phase.
    // The precondition mask comes from CLK falling registers that move only in idle cycles.
    logic [13:0] phase1, phase2;
    wire mask = precondition | precondition_busy;
    always_comb begin
        phase1 = '0;
        phase2 = '0;
        case (applied)
            3'd0: begin phase2[3] = 1; phase2[7] = 1; end
            3'd1: begin
                phase1[0] = 1; phase1[12] = 1; phase1[13] = 1; phase1[11] = 1;
                phase2[3] = 1; phase2[4] = 1; phase2[5] = 1; phase2[6] = 1; phase2[8] = 1; phase2[10] = 1;
            end
            3'd2: begin
                phase1[0] = 1; phase1[12] = 1; phase1[9] = 1;
                phase2[3] = 1; phase2[4] = 1; phase2[6] = 1; phase2[8] = 1;
            end
            3'd3: begin phase1[0] = 1; phase1[7] = 1; phase2[3] = 1; phase2[6] = 1; end
            3'd4: begin
                phase1[0] = 1; phase1[1] = 1; phase1[7] = 1; phase1[9] = 1;
                phase2[4] = 1; phase2[6] = 1; phase2[12] = 1;
            end
            3'd5: begin
                phase1[0] = 1; phase1[1] = 1; phase1[2] = 1; phase1[7] = 1; phase1[9] = 1; phase1[11] = 1;
                phase2[5] = 1; phase2[6] = 1; phase2[12] = 1; phase2[13] = 1;
            end
            3'd6: begin phase2[0] = 1; phase2[6] = 1; end
            default: ;
        endcase
        E1 = (mask && (applied == 3'd1 || applied == 3'd2)) ? '0 : phase1;
        E2 = (mask && (applied == 3'd4 || applied == 3'd5)) ? '0 : phase2;
    end

endmodule
