`timescale 1ns / 1ps

module sicapo_logic_bench;

    localparam real LSB = 1.6 / 1024;
    localparam real PI = 3.141592653589793;
    localparam real EDGE_CLEARANCE = 0.001;
    localparam integer WAKE_EDGES = 18;
    localparam integer REPORTED = 20;

    // input segments, in samples
    localparam integer RANDOM_START = 60;
    localparam integer SINE_SAMPLES = 4096;
    localparam integer SINE_CYCLES = 1021;
    localparam integer RAMP_SAMPLES = 2400;
    localparam integer RANGE_SAMPLES = 480;
    localparam integer SINE_START = RANDOM_START;
    localparam integer RAMP_START = SINE_START + SINE_SAMPLES;
    localparam integer RANGE_START = RAMP_START + RAMP_SAMPLES;
    localparam integer RANDOM_END = RANGE_START + RANGE_SAMPLES;

    logic       clk = 1'b0;
    logic       pd;
    real        vin = 0.0, slope = 0.0;
    logic [9:0] d;
    logic       dv;

    sicapo_model model (
        .clk   (clk),
        .pd    (pd),
        .vin   (vin),
        .slope (slope),
        .d     (d),
        .dv    (dv)
    );

    // Sample n is taken as CLK falls at 100 ns + n x 100 ns, and the input moves to the
    // next sample 10 ns after each falling edge, as in the transistor benches.
    always #50 clk = ~clk;

    integer failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("failure at %0.3f ns: %s", $realtime, message);
    endtask

    // ideal converter
    function automatic integer ideal_code(input real level);
        integer code;
        code = $rtoi($floor(level / LSB)) + 512;
        return code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    // Inputs are kept 0.001 LSB clear of code edges, where the model's residue arithmetic
    // and the floor above could round to different sides.
    function automatic real clear_of_edges(input real level);
        real steps, fraction;
        steps = level / LSB;
        fraction = steps - $floor(steps);
        if (fraction < EDGE_CLEARANCE)
            steps = $floor(steps) + EDGE_CLEARANCE;
        else if (fraction > 1.0 - EDGE_CLEARANCE)
            steps = $floor(steps) + 1.0 - EDGE_CLEARANCE;
        return steps * LSB;
    endfunction

    // input stream
    real range_levels [0:23] = '{0.9, -0.9, 1.2, -1.2, 0.8, -0.8, 0.7995, -0.7995, 0.79, -0.79,
                                 1.2, 1.2, 1.2, -1.2, -1.2, -1.2, 0.0, 0.9, 0.0, -0.9,
                                 0.801, -0.801, 2.0, -2.0};
    integer random_seed = 12345;
    integer sample = 0;
    real    angle;

    always @(negedge clk) begin
        #10;
        slope = 0.0;
        if (sample >= SINE_START && sample < RAMP_START) begin
            angle = 2.0 * PI * SINE_CYCLES * (sample - SINE_START) / SINE_SAMPLES + 0.22;
            vin = 0.799 * $sin(angle);
            slope = 0.799 * $cos(angle) * 2.0 * PI * SINE_CYCLES / (SINE_SAMPLES * 100e-9);
        end else if (sample >= RAMP_START && sample < RANGE_START)
            vin = -0.9 + 1.8 * (sample - RAMP_START) / (RAMP_SAMPLES - 1);
        else if (sample >= RANGE_START && sample < RANDOM_END)
            vin = range_levels[(sample - RANGE_START) % 24];
        else
            vin = $dist_uniform(random_seed, -1300000, 1300000) / 1.0e6;
        vin = clear_of_edges(vin);
        sample++;
    end

    // expected outputs
    // A code leaves the output register on the fifth rising edge after its sampling edge,
    // by which time four later samples have been taken.
    integer ring [0:7];
    integer taken = 0;
    integer rising_edges = 0;
    integer expected_code;
    logic   valid_expected;

    always @(negedge clk) begin
        ring[taken % 8] = ideal_code(vin);
        taken++;
    end

    always @(posedge clk or posedge pd)
        if (pd)
            rising_edges = 0;
        else
            rising_edges++;

    function automatic logic expected_valid();
        return pd === 1'b0 && rising_edges >= WAKE_EDGES;
    endfunction

    // checks after each rising edge and again mid-period
    integer checked_codes = 0;

    always @(posedge clk) begin
        #2;
        valid_expected = expected_valid();
        expected_code = taken >= 5 ? ring[(taken - 5) % 8] : -1;
        check_outputs();
    end

    always @(negedge clk) begin
        #2;
        valid_expected = expected_valid();
        check_outputs();
    end

    task automatic check_outputs();
        if (dv !== valid_expected)
            fail($sformatf("DV %b, expected %b, %0d rising edges after release", dv, valid_expected, rising_edges));
        if (valid_expected) begin
            checked_codes++;
            if (d !== expected_code)
                fail($sformatf("code %0d, expected %0d", d, expected_code));
        end
    endtask

    // DV must fall with PD at once, and rise only on a rising clock edge
    realtime last_rise = -1.0;

    always @(posedge clk)
        last_rise = $realtime;

    always @(posedge pd) begin
        #0.1;
        if (dv !== 1'b0)
            fail($sformatf("DV %b 0.1 ns after PD rose", dv));
    end

    always @(posedge dv)
        if ($realtime != last_rise)
            fail("DV rose between rising clock edges");

    always @(negedge dv)
        if (pd !== 1'b1)
            fail("DV fell with PD low");

    // power-down schedule
    task automatic after_edges(input integer edges, input real offset);
        repeat (edges) @(posedge clk);
        #(offset);
    endtask

    initial begin
        // power-up, every register unknown
        #5 pd = 1'b1;
        #225 pd = 1'b0;

        // sine, ramp and full-scale levels with no power-down, then random levels
        after_edges(RANDOM_END - 2 + 30, 30.0);

        // power-down in the middle of a conversion, 3.3 periods
        pd = 1'b1;
        after_edges(4, 60.0);
        pd = 1'b0;
        after_edges(WAKE_EDGES + 20, 15.0);

        // back-to-back pulses of three periods, one period, 20 ns and 2 ns
        pd = 1'b1;
        after_edges(3, 15.0);
        pd = 1'b0;
        after_edges(5, 70.0);
        pd = 1'b1;
        after_edges(1, 70.0);
        pd = 1'b0;
        after_edges(3, 10.0);
        pd = 1'b1;
        #20 pd = 1'b0;
        after_edges(10, 60.0);
        pd = 1'b1;
        #2 pd = 1'b0;

        // a pulse 1 ns after the edge before the count ends, released 1 ns before an edge
        after_edges(WAKE_EDGES - 1, 1.0);
        pd = 1'b1;
        after_edges(2, 99.0);
        pd = 1'b0;

        // a pulse 1 ns after DV rises, released 1 ns after an edge
        after_edges(WAKE_EDGES, 1.0);
        pd = 1'b1;
        after_edges(1, 1.0);
        pd = 1'b0;

        after_edges(WAKE_EDGES + 40, 20.0);
        if (checked_codes < RANDOM_END)
            fail($sformatf("only %0d codes were checked", checked_codes));
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
