// Radio-burst testbench of the model

module ldo_burst_tb;
    localparam real TIMESTEP = 50e-9;
    localparam real DURATION = 1.0;
    localparam real PERIOD = 100e-3;
    localparam real BURST = 2e-3;
    localparam real LOAD_EDGE = 1e-6;
    localparam real IDLE = 10e-6;
    localparam real ACTIVE = 1e-3;

    logic        clk = 1'b0;
    logic [15:0] sel = 16'h0100;
    real iload = IDLE;
    real vout, vgate, vamp, junc, boost, vfb, isupply;

    ldo_model #(.TIMESTEP(TIMESTEP)) model (.*);

    // one burst at the start of every period, with 1 us edges
    function automatic real load(input real t);
        real phase;
        phase = t - PERIOD * $floor(t / PERIOD) - 1e-3;
        if (phase < 0.0) return IDLE;
        if (phase < LOAD_EDGE) return IDLE + (ACTIVE - IDLE) * phase / LOAD_EDGE;
        if (phase < BURST) return ACTIVE;
        if (phase < BURST + LOAD_EDGE) return ACTIVE - (ACTIVE - IDLE) * (phase - BURST) / LOAD_EDGE;
        return IDLE;
    endfunction

    initial begin
        real t, charge = 0.0, lowest = 1e9, highest = -1e9;
        int  steps = int'(DURATION / TIMESTEP);
        int  bursts = 0;
        logic active, was_active = 1'b0;

        #1;
        model.start();
        for (int n = 0; n < steps; n++) begin
            t = n * TIMESTEP;
            iload = load(t);
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            charge += isupply * TIMESTEP;
            lowest = vout < lowest ? vout : lowest;
            highest = vout > highest ? vout : highest;
            active = iload > 0.5 * ACTIVE;
            if (active && !was_active) bursts++;
            was_active = active;
        end
        $display("isupply_avg_ua = %.4f", charge / DURATION * 1e6);
        $display("vout_min_mv = %.3f", lowest * 1e3);
        $display("vout_max_mv = %.3f", highest * 1e3);
        $display("bursts = %0d", bursts);
        $finish;
    end
endmodule
