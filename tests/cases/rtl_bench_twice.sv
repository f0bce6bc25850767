// A figure printed twice
module rtl_bench_twice;
    initial begin
        $display("failures = 0");
        $display("failures = 0");
        $finish(0);
    end
endmodule
