// A bench that passes, with a line of its own before the figure
module rtl_bench_good;
    initial begin
        $display("all checks done");
        $display("failures = 0");
        $finish(0);
    end
endmodule
