module silent_bench;
    initial $finish(0);
endmodule
