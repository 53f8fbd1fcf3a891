`timescale 1ns / 1ps

module sicapo_reset_bench;

    localparam integer REPORTED = 20;

    logic       clk;
    logic       pd;
    real        vin = 0.0, slope = 0.0;
    logic [9:0] d;
    logic       dv;

    // The clock generator gives the logic CLK and not PD, so its clock stops in power-down.
    wire logic_clock = clk & ~pd;

    sicapo_model model (
        .clk   (logic_clock),
        .pd    (pd),
        .vin   (vin),
        .slope (slope),
        .d     (d),
        .dv    (dv)
    );

    // The clock is unknown until 20 ns and PD until 5 ns, as at power-up, and every
    // register starts unknown.
    initial begin
        #20 clk = 1'b0;
        forever #50 clk = ~clk;
    end

    integer random_seed = 271;

    always @(negedge clk)
        #10 vin = $dist_uniform(random_seed, -1300000, 1300000) / 1.0e6;

    // outputs from the first power-down on
    integer unknowns = 0;
    logic   watching = 1'b0;

    // The reduction marks an x or z bit. This Icarus reports $isunknown of a concatenation
    // as true even when every bit is known.
    task automatic check_outputs(input string when);
        if (watching && (^{d, dv}) === 1'bx) begin
            unknowns++;
            if (unknowns <= REPORTED)
                $display("unknown at %0.3f ns, %s: D %b, DV %b", $realtime, when, d, dv);
        end
    endtask

    always @(posedge pd) begin
        #0.1;
        watching = 1'b1;
        check_outputs("after PD rose");
    end

    always @(clk) begin
        #1;
        check_outputs("after a clock edge");
    end

    always @(d or dv)
        #0 check_outputs("on an output change");

    // power-down schedule
    task automatic after_edges(input integer edges, input real offset);
        repeat (edges) @(posedge clk);
        #(offset);
    endtask

    initial begin
        // power-up, then a long power-down
        #5 pd = 1'b1;
        after_edges(4, 30.0);
        pd = 1'b0;
        after_edges(30, 70.0);

        // power-down in the middle of a conversion
        pd = 1'b1;
        after_edges(3, 15.0);
        pd = 1'b0;
        after_edges(25, 30.0);

        // one period, then a pulse shorter than the synchroniser, then a 2 ns pulse
        pd = 1'b1;
        after_edges(1, 30.0);
        pd = 1'b0;
        after_edges(1, 60.0);
        pd = 1'b1;
        #20 pd = 1'b0;
        after_edges(8, 10.0);
        pd = 1'b1;
        #2 pd = 1'b0;

        after_edges(30, 20.0);
        if (!watching)
            $fatal(1, "PD never rose");
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
