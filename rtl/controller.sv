// Channel controller

module controller (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        POL,
    input  logic        DEC,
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

    localparam logic [2:0] HALF = 3'd3;
    localparam logic [2:0] TOP = 3'd6;
    localparam logic [2:0] OFF = 3'd7;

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
    logic [1:0] strong_count;
    logic [2:0] window_fires;
    logic [3:0] block_count;
    logic       judge, probe, weak_request, band_passed, restart;

    // Classify the sample
    wire running = (RET_N | RET_P) & ~restart;
    wire band_sample = BAND_UP | BAND_DN;
    wire valid = running & ~FIRE;
    wire regulate = valid & ~band_sample;
    wire firing_side = DEC ~^ DIR;
    wire pending = pol_sync[1] ^ RET_P;
    wire window_end = &cycle;

    // Read the band samples
    wire flip = valid & ((BAND_UP & DIR & ~DEC) | (BAND_DN & ~DIR & DEC));
    wire accept = valid & pending & BAND_DN & ~DEC & band_passed;

    // Decide the gear steps and the fire
    wire judged = regulate & judge;
    wire probe_fail = judged & probe & firing_side;
    wire strong_full = judged & ~probe & firing_side & (strong_count == 2'd2);
    wire can_raise = RATIO != TOP;
    wire can_lower = RATIO != 3'd0;
    wire can_strong = DIR ? can_raise : can_lower;
    wire can_weak = DIR ? can_lower : can_raise;
    wire weak_due = (window_end & (window_fires != 3'd7)
                     & ~probe & (block_count == 4'd0)) | weak_request;
    wire strong_step = (probe_fail | strong_full) & can_strong;
    wire weak_step = valid & weak_due & can_weak & ~flip & ~accept & ~probe_fail & ~strong_full;
    wire shift = strong_step | weak_step | flip;
    wire raise = (strong_step & DIR) | ((weak_step | flip) & ~DIR);
    wire lower = (strong_step & ~DIR) | ((weak_step | flip) & DIR);
    wire fire_next = regulate & firing_side & ~shift;

    // Register the decisions on CLK falling
    always_ff @(negedge clk_buffered or negedge reset_n)
        if (!reset_n) begin
            cycle <= '0;
            FIRE <= 1'b0;
            BAND_UP <= 1'b0;
            BAND_DN <= 1'b0;
            RATIO <= '0;
            DIR <= 1'b0;
            strong_count <= '0;
            window_fires <= '0;
            block_count <= '0;
            judge <= 1'b0;
            probe <= 1'b0;
            weak_request <= 1'b0;
            band_passed <= 1'b0;
        end else begin
            cycle <= cycle + 5'd1;
            FIRE <= fire_next;

            // Announce every fourth sample as a band sample
            // While a POL change is pending the two bands alternate.
            BAND_UP <= running & (cycle[1:0] == 2'd2) & (pending ? cycle[2] : DIR);
            BAND_DN <= running & (cycle[1:0] == 2'd2) & ~(pending ? cycle[2] : DIR);
            if (band_sample) band_passed <= valid & pending & BAND_UP & DEC;

            // Step the gear
            // The start at 1/2 in UP is loaded while the return switch is open, so that every register resets low.
            if (!running) begin
                RATIO <= HALF;
                DIR <= 1'b1;
            end else begin
                if (raise) RATIO <= RATIO + 3'd1;
                else if (lower) RATIO <= RATIO - 3'd1;
                if (flip) DIR <= ~DIR;
            end

            // Count firing-side results in a row
            if (shift | accept | ~running) strong_count <= '0;
            else if (judged) strong_count <= (firing_side & ~strong_full) ? strong_count + 2'd1 : 2'd0;

            // Mark a fire for judgement at the next valid regulation sample
            if (shift | accept | ~running) judge <= 1'b0;
            else if (fire_next) judge <= 1'b1;
            else if (regulate) judge <= 1'b0;

            // Track the weak-shift probe
            if (flip | accept | ~running) probe <= 1'b0;
            else if (weak_step) probe <= 1'b1;
            else if (judged) probe <= 1'b0;

            // Block weak shifts for eight windows after a failed probe
            if (probe_fail) block_count <= 4'd8;
            else if (window_end && block_count != 4'd0) block_count <= block_count - 4'd1;

            // Count fires in the window
            if (window_end) window_fires <= {2'b00, fire_next};
            else if (fire_next && window_fires != 3'd7) window_fires <= window_fires + 3'd1;

            // Defer a weak shift that falls on a stale sample by one cycle
            weak_request <= running & FIRE & weak_due;
        end

    // Sequence the return switch
    always_ff @(negedge clk_buffered or negedge reset_n)
        if (!reset_n) begin
            RET_N <= 1'b0;
            RET_P <= 1'b0;
            restart <= 1'b0;
        end else if (accept) begin
            restart <= 1'b1;
        end else if (restart) begin
            restart <= 1'b0;
            RET_N <= 1'b0;
            RET_P <= 1'b0;
        end else if (!RET_N && !RET_P) begin
            RET_N <= ~pol_sync[1];
            RET_P <= pol_sync[1];
        end

    // Apply the gear on CLK rising
    // The gear only moves on an edge that decides no fire and follows a cycle without one,
    // so the next rising edge has no phase within 500 ns on either side.
    logic [2:0] applied;
    always_ff @(posedge clk_buffered or negedge reset_n)
        if (!reset_n) applied <= OFF;
        else applied <= RATIO;

    // Decode switch enables
    // Decoding after the register is safe because the enables only move 250 ns away from a phase.
    always_comb begin
        E1 = '0;
        E2 = '0;
        case (applied)
            3'd0: begin E2[3] = 1; E2[7] = 1; end
            3'd1: begin
                E1[0] = 1; E1[12] = 1; E1[13] = 1; E1[11] = 1;
                E2[3] = 1; E2[4] = 1; E2[5] = 1; E2[6] = 1; E2[8] = 1; E2[10] = 1;
            end
            3'd2: begin
                E1[0] = 1; E1[12] = 1; E1[9] = 1;
                E2[3] = 1; E2[4] = 1; E2[6] = 1; E2[8] = 1;
            end
            3'd3: begin E1[0] = 1; E1[7] = 1; E2[3] = 1; E2[6] = 1; end
            3'd4: begin
                E1[0] = 1; E1[1] = 1; E1[7] = 1; E1[9] = 1;
                E2[4] = 1; E2[6] = 1; E2[12] = 1;
            end
            3'd5: begin
                E1[0] = 1; E1[1] = 1; E1[2] = 1; E1[7] = 1; E1[9] = 1; E1[11] = 1;
                E2[5] = 1; E2[6] = 1; E2[12] = 1; E2[13] = 1;
            end
            3'd6: begin E2[0] = 1; E2[6] = 1; end
            default: ;
        endcase
    end

endmodule
