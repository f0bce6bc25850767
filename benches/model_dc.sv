// The model and the sequencer on the eight DC inputs of adc_dc

`timescale 1ns / 1ps

module model_dc;

    localparam real PERIOD = 833.333;

    logic clk = 1'b0;
    logic pd = 1'b1;
    real vin;
    logic run, smp, xfer, sel_a, dac_up, dac_dn, ready, done, cmp_hi, cmp_lo;
    logic [9:0] code;

    real inputs [8] = '{-0.375, -0.1015, -0.0985, -0.0305, 0.0985, 0.1015, 0.2535, 0.375};
    string path;
    integer file;

    sequencer sequencer (.clk, .pd, .cmp_hi, .cmp_lo, .run, .smp, .xfer, .sel_a,
        .dac_up, .dac_dn, .ready, .done, .code);
    adc_model core (.clk, .pd, .run, .smp, .xfer, .sel_a, .dac_up, .dac_dn, .vin,
        .cmp_hi, .cmp_lo);

    always #(PERIOD / 2) clk = ~clk;

    // Each input goes in as a conversion starts and is read at the DONE that ends it.
    initial begin
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "no +codes file given");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);

        vin = inputs[0];
        #(1.5 * PERIOD) pd = 1'b0;
        @(posedge done);
        foreach (inputs[k]) begin
            #1 vin = inputs[k];
            @(posedge done);
            #1 $fdisplay(file, "%.4f %0d", inputs[k], code);
        end
        $fclose(file);
        $finish;
    end

    initial begin
        #(200 * 12 * PERIOD);
        $fatal(1, "no DONE for too long");
    end

endmodule
