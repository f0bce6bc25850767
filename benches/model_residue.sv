// One gain-2 cycle of the model just inside each comparator threshold

`timescale 1ns / 1ps

module model_residue;

    localparam real PERIOD = 833.333;
    localparam real VREF = 0.4;
    localparam real SLOPE = 1.96;
    localparam real INSIDE = 10.0e-6;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic run = 1'b0;
    logic smp = 1'b0;
    logic xfer = 1'b0;
    logic sel_a = 1'b0;
    logic dac_up = 1'b0;
    logic dac_dn = 1'b0;
    real vin = 0.0;
    logic cmp_hi, cmp_lo;
    real below_plus;
    real above_minus;

    adc_model core (.clk, .pd, .run, .smp, .xfer, .sel_a, .dac_up, .dac_dn, .vin,
        .cmp_hi, .cmp_lo);

    always #(PERIOD / 2) clk = ~clk;

    // Idle, cycle 1 and one cycle of pair B, with the lines set just after each rising edge
    task automatic residue_of(input real input_value, output real residue);
        @(posedge clk) #2;
        vin = input_value;
        run = 1'b1;
        smp = 1'b1;
        {xfer, sel_a, dac_up, dac_dn} = 4'b0000;
        @(posedge clk) #2;
        smp = 1'b0;
        {xfer, sel_a} = 2'b11;
        @(posedge clk) #2;
        {xfer, sel_a} = 2'b00;
        dac_up = cmp_hi && !cmp_lo;
        dac_dn = cmp_lo && !cmp_hi;
        @(negedge clk) #1;
        residue = core.residue;
    endtask

    initial begin
        #1;
        core.vref = VREF;
        core.dac_up_a = VREF;
        core.dac_down_a = VREF;
        core.dac_up_b = VREF;
        core.dac_down_b = VREF;
        core.slope_a = SLOPE;
        core.slope_b = SLOPE;
        #(2 * PERIOD) pd = 1'b0;

        residue_of(VREF / 4 - INSIDE, below_plus);
        residue_of(-VREF / 4 + INSIDE, above_minus);
        $display("below_plus_mv = %.4f", 1000.0 * below_plus);
        $display("above_minus_mv = %.4f", 1000.0 * above_minus);
        $finish;
    end

endmodule
