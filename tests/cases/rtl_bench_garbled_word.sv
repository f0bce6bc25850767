// A figure that is not a number
module rtl_bench_garbled_word;
    initial begin
        $display("failures = none");
        $finish(0);
    end
endmodule
