module broken_bench;
    initial $display("failures = %0d", missing_signal);
endmodule
