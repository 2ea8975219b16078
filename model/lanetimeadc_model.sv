// lanetimeadc real-number model
`timescale 1ns / 1ps

module lanetimeadc_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       rst_n,
    output logic [5:0] code
);

    real    vtc_vin_mv [0:16];
    real    vtc_dt_ps [0:16];
    real    start_ps [0:62];
    real    stop_ps [0:62];
    real    offset_ps [0:62];
    real    threshold_ps [0:62];
    real    noise_mv;
    integer seed;
    string  corner;

    logic [62:0] therm = '0;
    real         sampled_mv;
    real         spacing_ps;

    // Read the corner's block figures, written by benches/model.tcl
    initial begin : read_parameters
        string  path;
        string  key;
        integer file;
        integer index;
        integer count;

        if (!$value$plusargs("model_parameters=%s", path))
            path = "model_parameters.txt";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "lanetimeadc_model: cannot open %s", path);

        count = 0;
        count += $fscanf(file, "corner %s\n", corner);
        count += $fscanf(file, "noise_mv %f\n", noise_mv);
        count += $fscanf(file, "seed %d\n", seed);
        for (index = 0; index < 17; index++)
            count += $fscanf(file, "vtc %s %f %f\n", key, vtc_vin_mv[index], vtc_dt_ps[index]);
        for (index = 0; index < 63; index++)
            count += $fscanf(file, "stage %s %f %f %f\n", key, start_ps[index], stop_ps[index], offset_ps[index]);
        $fclose(file);
        if (count != 3 + 17 * 3 + 63 * 4)
            $fatal(1, "lanetimeadc_model: %s is short or garbled", path);

        // Place each detector threshold on the VTC edge spacing
        for (index = 0; index < 63; index++)
            threshold_ps[index] = start_ps[index] - stop_ps[index] + offset_ps[index];
        $display("lanetimeadc_model: corner %s, noise %.3f mV rms, seed %0d", corner, noise_mv, seed);
    end

    // Map an input (mV) to an edge spacing (ps), extrapolating the end segments
    function automatic real vtc_spacing(input real vin_mv);
        integer segment;
        segment = 0;
        while (segment < 15 && vin_mv > vtc_vin_mv[segment + 1])
            segment++;
        return vtc_dt_ps[segment] + (vin_mv - vtc_vin_mv[segment])
            * (vtc_dt_ps[segment + 1] - vtc_dt_ps[segment])
            / (vtc_vin_mv[segment + 1] - vtc_vin_mv[segment]);
    endfunction

    // Sample, add input-referred noise, convert and compare on the falling edge
    always @(negedge clk) begin : convert
        integer stage;
        sampled_mv = 1000.0 * (vinp - vinn) + noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
        spacing_ps = vtc_spacing(sampled_mv);
        for (stage = 0; stage < 63; stage++)
            therm[stage] <= spacing_ps > threshold_ps[stage];
    end

    encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .code  (code)
    );

endmodule
