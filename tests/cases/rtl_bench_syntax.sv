// A bench that does not compile
module rtl_bench_syntax;
    initial begin
        $display("failures = 0")
    end
endmodule
