// lanetimeadc model tone testbench
`timescale 1ns / 1ps

module model_tb;

    localparam real    PERIOD_NS = 40.0;
    localparam real    COMMON_MODE = 0.5;
    localparam integer SETTLE = 8;

    real    vinp = COMMON_MODE;
    real    vinn = COMMON_MODE;
    logic   clk = 1'b1;
    logic   rst_n = 1'b1;
    logic [5:0] code;

    real    amplitude_mv;
    integer samples;
    integer bin;
    string  path;
    integer file;
    integer sample;
    integer index;

    lanetimeadc_model dut (
        .vinp  (vinp),
        .vinn  (vinn),
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Set the next sample's input at the rising edge, half a period before it is taken
    always @(posedge clk) begin
        real phase;
        phase = 2.0 * 3.14159265358979323846 * bin * (sample % samples) / samples;
        vinp = COMMON_MODE + 0.5e-3 * amplitude_mv * $sin(phase);
        vinn = COMMON_MODE - 0.5e-3 * amplitude_mv * $sin(phase);
    end
    always @(negedge clk)
        sample <= sample + 1;

    initial begin
        if (!$value$plusargs("amplitude_mv=%f", amplitude_mv))
            $fatal(1, "model_tb: +amplitude_mv is missing");
        if (!$value$plusargs("samples=%d", samples))
            samples = 4096;
        if (!$value$plusargs("bin=%d", bin))
            bin = 967;
        if (!$value$plusargs("codes=%s", path))
            path = "codes.txt";
        sample = 0;

        // Release the asynchronous reset after a falling edge at 1 ns
        #1 rst_n = 1'b0;
        #9 rst_n = 1'b1;

        // Settle, then record one code a clock, each one conversion behind its sample
        repeat (SETTLE) @(negedge clk);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "model_tb: cannot write %s", path);
        for (index = 0; index < samples; index++) begin
            @(posedge clk);
            $fdisplay(file, "%0d", code);
        end
        $fclose(file);
        $display("model_tb: wrote %0d codes at %.4f mV amplitude, bin %0d", samples, amplitude_mv, bin);
        $finish;
    end

endmodule
