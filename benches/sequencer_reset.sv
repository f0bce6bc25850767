// Sequencer outputs that are unknown while PD has been high since time zero

`timescale 1ns / 1ps

module sequencer_reset;

    localparam real PERIOD = 833.333;
    localparam real HIGH_TIME = 416.667;
    localparam real SAMPLE_DELAY = 1.0;
    localparam int EDGES = 16;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic       run;
    logic       smp;
    logic       xfer;
    logic       sel_a;
    logic       dac_up;
    logic       dac_dn;
    logic       ready;
    logic       done;
    logic [9:0] code;

    int         unknown_outputs = 0;

    // The comparator inputs stay undriven, so that only the reset can make the outputs known.
    wire        cmp_hi;
    wire        cmp_lo;

    sequencer dut (
        .clk, .pd, .cmp_hi, .cmp_lo, .run, .smp, .xfer, .sel_a, .dac_up, .dac_dn,
        .ready, .done, .code
    );

    always begin
        #(PERIOD - HIGH_TIME) clk = 1'b1;
        #(HIGH_TIME) clk = 1'b0;
    end

    function automatic void count(string name, logic [9:0] value, int width);
        for (int bit_index = 0; bit_index < width; bit_index++)
            if ($isunknown(value[bit_index])) begin
                unknown_outputs++;
                $display("%s bit %0d is %b at %t", name, bit_index, value[bit_index], $realtime);
            end
    endfunction

    task automatic sample();
        count("run", run, 1);
        count("smp", smp, 1);
        count("xfer", xfer, 1);
        count("sel_a", sel_a, 1);
        count("dac_up", dac_up, 1);
        count("dac_dn", dac_dn, 1);
        count("ready", ready, 1);
        count("done", done, 1);
        count("code", code, 10);
    endtask

    // Just after each rising edge and each falling edge
    initial begin
        $timeformat(-9, 3, " ns", 0);
        repeat (EDGES) begin
            @(posedge clk);
            #(SAMPLE_DELAY);
            sample();
            @(negedge clk);
            #(SAMPLE_DELAY);
            sample();
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
