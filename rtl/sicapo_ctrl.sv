`timescale 1ns / 1ps

module sicapo_ctrl (
    input  logic       clk,
    input  logic       pd,
    input  logic [5:0] stage1,
    input  logic [1:0] stage2,
    input  logic [1:0] stage3,
    input  logic [1:0] stage4,
    input  logic [1:0] stage5,
    input  logic [1:0] stage6,
    input  logic [1:0] stage7,
    input  logic [2:0] stage8,
    output logic [9:0] d,
    output logic       dv
);

    // reset synchroniser: asserted with pd, released on the second rising edge
    logic [1:0] reset_sync;
    logic       reset;

    always_ff @(posedge clk or posedge pd)
        if (pd)
            reset_sync <= 2'b11;
        else
            reset_sync <= {reset_sync[0], 1'b0};

    assign reset = reset_sync[1];

    // Stages 1, 3, 5 and 7 decide while clk is low and stages 2, 4, 6 and 8
    // while it is high, so each group is captured on the edge that ends its
    // decision phase.
    logic [5:0] captured1;
    logic [1:0] captured3, captured5, captured7;
    logic [1:0] captured2, captured4, captured6;
    logic [2:0] captured8;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            captured1 <= '0;
            captured3 <= '0;
            captured5 <= '0;
            captured7 <= '0;
        end else begin
            captured1 <= stage1;
            captured3 <= stage3;
            captured5 <= stage5;
            captured7 <= stage7;
        end

    always_ff @(negedge clk or posedge reset)
        if (reset) begin
            captured2 <= '0;
            captured4 <= '0;
            captured6 <= '0;
            captured8 <= '0;
        end else begin
            captured2 <= stage2;
            captured4 <= stage4;
            captured6 <= stage6;
            captured8 <= stage8;
        end

    // alignment to the sample whose last digit has just been captured
    logic [2:0][5:0] delayed1;
    logic [2:0][1:0] delayed2;
    logic [1:0][1:0] delayed3, delayed4;
    logic [1:0] delayed5, delayed6;

    always_ff @(posedge clk or posedge reset)
        if (reset) begin
            delayed1 <= '0;
            delayed2 <= '0;
            delayed3 <= '0;
            delayed4 <= '0;
            delayed5 <= '0;
            delayed6 <= '0;
        end else begin
            delayed1 <= {delayed1[1:0], captured1};
            delayed2 <= {delayed2[1:0], captured2};
            delayed3 <= {delayed3[0], captured3};
            delayed4 <= {delayed4[0], captured4};
            delayed5 <= captured5;
            delayed6 <= captured6;
        end

    // redundant-digit correction
    // Each digit is its stage's count of comparators above threshold less a
    // constant, and the constants cancel the 512 offset, so the code is a
    // weighted sum of counts that spans exactly 0 to 1023.
    function automatic logic [2:0] ones(input logic [5:0] bits);
        ones = 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]) + 3'(bits[4]) + 3'(bits[5]);
    endfunction

    logic [9:0] sum;

    assign sum = 10'(ones(delayed1[2])) * 10'd128
               + 10'(ones({4'b0, delayed2[2]})) * 10'd64
               + 10'(ones({4'b0, delayed3[1]})) * 10'd32
               + 10'(ones({4'b0, delayed4[1]})) * 10'd16
               + 10'(ones({4'b0, delayed5})) * 10'd8
               + 10'(ones({4'b0, delayed6})) * 10'd4
               + 10'(ones({4'b0, captured7})) * 10'd2
               + 10'(ones({3'b0, captured8}));

    always_ff @(posedge clk or posedge reset)
        if (reset)
            d <= '0;
        else
            d <= sum;

    // wake-up counter
    // DV is the top bit of a counter preset to 16 - WAKE_CYCLES, which stops once it is set.
    // The latest wake-up, 1.45 us, and 2 periods of margin end at edge 17 after a release
    // half a period before an edge. A release while CLK is high gives the gated logic clock
    // a runt edge that the synchroniser counts, so one edge more is taken. The synchroniser
    // takes 2 of the 18.
    localparam integer WAKE_CYCLES = 16;

    logic [4:0] wake_count;

    always_ff @(posedge clk or posedge reset)
        if (reset)
            wake_count <= 5'(16 - WAKE_CYCLES);
        else
            wake_count <= wake_count + 5'(!wake_count[4]);

    assign dv = wake_count[4];

endmodule
