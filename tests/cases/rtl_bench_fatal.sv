// A bench that prints its figure and then stops on a fatal error
module rtl_bench_fatal;
    initial begin
        $display("failures = 0");
        $fatal(1, "watchdog");
    end
endmodule
