// Controller reset test

`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 500.0;
    localparam int RUN_CYCLES = 96;
    localparam int OUTPUTS = 38;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        POL = 1'b0;
    logic        DEC = 1'b0;
    logic [2:0]  GEAR = 3'd3;
    wire  [13:0] E1, E2;
    wire  [2:0]  RATIO;
    wire         FIRE, BAND_UP, BAND_DN, CMP_CLK, RET_N, RET_P, DIR;

    controller dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // Comparator
    // DEC takes a known pseudo-random level 150 ns after each comparator clock, so every unknown
    // output comes from the controller's own state.
    integer seed = 7;
    always @(posedge CMP_CLK) DEC <= #150 $random(seed) & 1;

    // Count unknown output bits
    int samples = 0;
    int unknown = 0;
    int scenario_samples, scenario_unknown;

    task automatic sample(input string scenario);
        logic [OUTPUTS - 1:0] outputs;
        int count;
        outputs = {E1, E2, FIRE, BAND_UP, BAND_DN, CMP_CLK, RET_N, RET_P, RATIO, DIR};
        count = 0;
        for (int index = 0; index < OUTPUTS; index++) if ($isunknown(outputs[index])) count++;
        if (count != 0 && scenario_unknown == 0)
            $display("    %s: unknown at %0d ns: E1 %b E2 %b FIRE %b BAND %b%b CMP_CLK %b RET %b%b RATIO %b DIR %b",
                     scenario, $time, E1, E2, FIRE, BAND_UP, BAND_DN, CMP_CLK, RET_N, RET_P, RATIO, DIR);
        scenario_samples++;
        scenario_unknown += count;
    endtask

    // Assertion and release times after CLK rising
    real assert_offsets [4] = '{13.0, 140.0, 262.0, 390.0};
    real release_offsets [4] = '{97.0, 180.0, 320.0, 430.0};

    // Apply reset, hold it, release it and run
    // Each sample is taken 200 ns after CLK rising, when the registers of both edges have settled.
    // One more is taken 50 ns after reset is asserted, because the resets act without a clock.
    task automatic cycle_reset(input string scenario, input real assert_at, input int held, input real release_at,
                               input logic polarity, input logic [2:0] gear);
        scenario_samples = 0;
        scenario_unknown = 0;

        @(posedge CLK);
        #(assert_at) RST_N = 1'b0;
        POL = polarity;
        GEAR = gear;
        #50 sample(scenario);

        repeat (held) begin
            @(posedge CLK);
            #200 sample(scenario);
        end
        @(posedge CLK);
        #(release_at) RST_N = 1'b1;

        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(posedge CLK);
            #200 sample(scenario);
            if (cycle == RUN_CYCLES / 2) POL = ~POL;
        end

        $display("  %s: %0d samples, %0d unknown", scenario, scenario_samples, scenario_unknown);
        samples += scenario_samples;
        unknown += scenario_unknown;
    endtask

    initial begin
        int index;

        // Power up into a short reset
        // Assert reset at 1 ns, so that the asynchronous resets see an edge, and release it at 100 ns,
        // before the POL synchroniser has seen a clock edge.
        $display("power-up");
        scenario_samples = 0;
        scenario_unknown = 0;
        #1 RST_N = 1'b0;
        #50 sample("power-up");
        #49 RST_N = 1'b1;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(posedge CLK);
            #200 sample("power-up");
        end
        $display("  power-up: %0d samples, %0d unknown", scenario_samples, scenario_unknown);
        samples += scenario_samples;
        unknown += scenario_unknown;

        // Reset again from every gear and polarity
        $display("reset in operation");
        index = 0;
        for (int gear = 0; gear < 8; gear++)
            for (int polarity = 0; polarity < 2; polarity++) begin
                cycle_reset($sformatf("gear %0d pol %0d", gear, polarity), assert_offsets[index % 4], 1 + index % 3,
                            release_offsets[(index / 4) % 4], polarity[0], gear[2:0]);
                index++;
            end

        $display("%0d samples, %0d unknown", samples, unknown);
        $finish_and_return(unknown != 0);
    end

endmodule
