// Encoder testbench
`timescale 1ns / 1ps

module encoder_tb;

    localparam real PERIOD = 40.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [62:0] therm = '0;
    logic [5:0]  code;

    int failures = 0;
    int unknown_outputs = 0;
    int exact_bubbles = 0;
    int near_bubbles = 0;
    int skipped_bubbles = 0;
    bit watching = 1'b0;

    encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Build a valid code with the given number of ones
    function automatic logic [62:0] thermometer(input int ones);
        logic [62:0] value;
        value = '0;
        for (int index = 0; index < ones; index++)
            value[index] = 1'b1;
        return value;
    endfunction

    // Count the ones of an input
    function automatic int ones_of(input logic [62:0] value);
        int count;
        count = 0;
        for (int index = 0; index < 63; index++)
            count += (value[index] === 1'b1);
        return count;
    endfunction

    // Tell whether a binary search for a code reads this detector
    function automatic bit on_path(input int target, input int tap);
        for (int level = 0; level < 6; level++)
            if (tap == ((target >> (level + 1)) << (level + 1)) + (1 << level) - 1)
                return 1'b1;
        return 1'b0;
    endfunction

    // Count the code bits that are X or Z
    task automatic count_unknown();
        for (int index = 0; index < 6; index++)
            if (code[index] !== 1'b0 && code[index] !== 1'b1)
                unknown_outputs++;
    endtask

    // Record a wrong code
    task automatic mismatch(input string expected);
        failures++;
        $display("mismatch: therm %b expected %s got %0d", therm, expected, code);
    endtask

    // Apply an input at the rising edge and read it after the falling edge
    task automatic apply(input logic [62:0] value);
        @(posedge clk);
        therm = value;
        @(negedge clk);
        #1;
    endtask

    // Check a code that must match exactly
    task automatic expect_code(input int expected);
        if (code !== expected[5:0])
            mismatch($sformatf("%0d", expected));
    endtask

    // Check that reset holds the code at zero
    task automatic expect_reset(input string moment);
        if (code !== 6'd0)
            mismatch($sformatf("0 (reset %s)", moment));
    endtask

    // Check the code at every clock edge while reset stays asserted, then release it
    task automatic hold_reset(input int edges);
        repeat (edges) begin
            @(clk);
            #1;
            expect_reset("held");
        end
        @(posedge clk);
        #5 rst_n = 1'b1;
    endtask

    // Watch every clock edge once reset has been asserted
    always @(clk)
        if (watching) begin
            #1;
            count_unknown();
        end

    initial begin
        // Assert reset after time 0, because Icarus sees no falling edge from an initial 0
        therm = thermometer(63);
        #1 rst_n = 1'b0;
        #1;
        count_unknown();
        expect_reset("before any clock edge");
        watching = 1'b1;

        // Hold reset over three clock cycles with a full input
        hold_reset(6);
        $display("encoder_tb: reset checked");

        // Sweep every valid code up and back down
        for (int ones = 0; ones <= 63; ones++) begin
            apply(thermometer(ones));
            expect_code(ones_of(therm));
        end
        for (int ones = 63; ones >= 0; ones--) begin
            apply(thermometer(ones));
            expect_code(ones_of(therm));
        end
        $display("encoder_tb: 64 valid codes checked in both directions");

        // Flip one detector of every valid code. A flip at a detector the search for that code
        // never reads leaves the code exact. A flip on the path one place beyond the transition
        // (detector ones - 2 or ones + 1) can only move the search to a neighbouring 1-to-0
        // transition, so the code lies within one of the count of ones. The tree is not meant to
        // absorb other flips on the path, so they are left unchecked.
        for (int ones = 0; ones <= 63; ones++) begin
            for (int tap = 0; tap < 63; tap++) begin
                logic [62:0] value;
                int count;

                if (tap == ones - 1 || tap == ones)
                    continue;
                value = thermometer(ones);
                value[tap] = ~value[tap];
                if (!on_path(ones, tap)) begin
                    apply(value);
                    expect_code(ones);
                    exact_bubbles++;
                end else if (tap == ones - 2 || tap == ones + 1) begin
                    apply(value);
                    count = ones_of(value);
                    if ($isunknown(code) || code > count + 1 || code + 1 < count)
                        mismatch($sformatf("%0d to %0d", count - 1, count + 1));
                    near_bubbles++;
                end else begin
                    skipped_bubbles++;
                end
            end
        end
        $display("encoder_tb: %0d bubbles checked exactly, %0d within one code, %0d on the path left unchecked",
                 exact_bubbles, near_bubbles, skipped_bubbles);

        // Assert reset again in mid-cycle with the code at full scale
        apply(thermometer(63));
        expect_code(63);
        @(posedge clk);
        #7 rst_n = 1'b0;
        #1;
        expect_reset("in mid-cycle");
        hold_reset(4);
        apply(thermometer(63));
        expect_code(63);
        $display("encoder_tb: second reset checked");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
