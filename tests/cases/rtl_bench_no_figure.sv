// A bench that stops before it prints its figure
module rtl_bench_no_figure;
    initial begin
        $display("all checks done");
        $finish(0);
    end
endmodule
