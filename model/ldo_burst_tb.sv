// Radio-burst testbench of the model

module ldo_burst_tb;
    // Halving the step moved the lowest output by 0.03 mV and the highest by 0.001 mV at tt.
    localparam real TIMESTEP = 50e-9;
    localparam real DURATION = 1.0;
    localparam real PERIOD = 100e-3;
    localparam real START = 1e-3;
    localparam real BURST = 2e-3;
    localparam real LOAD_EDGE = 1e-6;
    localparam real NOMINAL = 1.2;
    localparam real IDLE = 10e-6;
    localparam real ACTIVE = 1e-3;
    localparam int  WAVE_DECIMATION = 20;

    logic        clk = 1'b0;
    logic [15:0] sel = 16'h0100;
    real iload = IDLE;
    real vout, vgate, vamp, junc, boost, vfb, isupply;

    ldo_model #(.TIMESTEP(TIMESTEP)) model (.*);

    // load resistor as a conductance that draws IDLE and ACTIVE at the nominal output, one burst at the start of
    // every period, with 1 us edges
    function automatic real conductance(input real t);
        real phase, low, high;
        low = IDLE / NOMINAL;
        high = ACTIVE / NOMINAL;
        phase = t - PERIOD * $floor(t / PERIOD) - START;
        if (phase < 0.0) return low;
        if (phase < LOAD_EDGE) return low + (high - low) * phase / LOAD_EDGE;
        if (phase < BURST) return high;
        if (phase < BURST + LOAD_EDGE) return high - (high - low) * (phase - BURST) / LOAD_EDGE;
        return low;
    endfunction

    initial begin
        real t, charge = 0.0, lowest = 1e9, highest = -1e9, wave_end = 0.0;
        int  steps = int'(DURATION / TIMESTEP);
        int  bursts = 0;
        int  wave = 0;
        string wave_path;
        logic active, was_active = 1'b0;

        // the first period's output, for the comparison with the transistors
        if ($value$plusargs("wave=%s", wave_path)) begin
            wave = $fopen(wave_path, "w");
            if (wave == 0) $fatal(1, "cannot open %s", wave_path);
            if (!$value$plusargs("wave_end=%f", wave_end)) wave_end = PERIOD;
        end

        #1;
        iload = NOMINAL * conductance(0.0);
        model.start();
        for (int n = 0; n < steps; n++) begin
            t = n * TIMESTEP;
            iload = vout * conductance(t);
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            if (wave != 0 && t <= wave_end && n % WAVE_DECIMATION == 0) $fwrite(wave, "%.9e %.9e %.9e %.9e %.9e %.9e\n", t, vout, t, boost, t, model.rise);
            charge += isupply * TIMESTEP;
            lowest = vout < lowest ? vout : lowest;
            highest = vout > highest ? vout : highest;
            active = conductance(t) > 0.5 * ACTIVE / NOMINAL;
            if (active && !was_active) bursts++;
            was_active = active;
        end
        if (wave != 0) $fclose(wave);
        $display("isupply_avg_ua = %.4f", charge / DURATION * 1e6);
        $display("vout_min_mv = %.3f", lowest * 1e3);
        $display("vout_max_mv = %.3f", highest * 1e3);
        $display("bursts = %0d", bursts);
        $finish;
    end
endmodule
