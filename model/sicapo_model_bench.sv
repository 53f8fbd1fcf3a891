`timescale 1ns / 1ps

module sicapo_model_bench;

    logic       clk = 1'b0;
    logic       pd = 1'b0;
    real        vin, slope;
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

    // Sample k is taken as CLK falls at 100 ns + k x 100 ns, and the input moves to the
    // next sample 10 ns after each falling edge, as in the transistor benches.
    always #50 clk = ~clk;

    string  stimulus_path, codes_path;
    integer stimulus, codes, read;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "sicapo_model_bench: +stimulus and +codes are needed");
        stimulus = $fopen(stimulus_path, "r");
        codes = $fopen(codes_path, "w");
        if (stimulus == 0 || codes == 0)
            $fatal(1, "sicapo_model_bench: cannot open %s or %s", stimulus_path, codes_path);
        next_sample();
        #1 pd = 1'b1;
        #20 pd = 1'b0;
    end

    task automatic next_sample();
        if ($feof(stimulus)) begin
            $fclose(codes);
            $finish;
        end
        read = $fscanf(stimulus, "%f %f\n", vin, slope);
        if (read != 2)
            $fatal(1, "sicapo_model_bench: unreadable line in %s", stimulus_path);
    endtask

    always @(negedge clk)
        #10 next_sample();

    always @(posedge clk)
        #2 $fdisplay(codes, "%0d %0d", d, dv);

endmodule
