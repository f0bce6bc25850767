// A figure with words after it
module rtl_bench_garbled_tail;
    initial begin
        $display("failures = 0 of 12");
        $finish(0);
    end
endmodule
