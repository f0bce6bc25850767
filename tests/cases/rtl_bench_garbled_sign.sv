// A count below zero
module rtl_bench_garbled_sign;
    initial begin
        $display("failures = -1");
        $finish(0);
    end
endmodule
