// The model and the sequencer on a coherently sampled sine near fs/10

`timescale 1ns / 1ps

module model_tone;

    localparam real PERIOD = 833.333;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic pd = 1'b1;
    real vin = 0.0;
    logic run, smp, xfer, sel_a, dac_up, dac_dn, ready, done, cmp_hi, cmp_lo;
    logic [9:0] code;

    // 409 cycles in 4096 conversions put the tone at 9.985 kHz
    integer points = 4096;
    integer cycles = 409;
    real amplitude_dbfs = -1.0;
    real vref = 0.4;
    real amplitude;
    string path;
    integer file;

    sequencer sequencer (.clk, .pd, .cmp_hi, .cmp_lo, .run, .smp, .xfer, .sel_a,
        .dac_up, .dac_dn, .ready, .done, .code);
    adc_model core (.clk, .pd, .run, .smp, .xfer, .sel_a, .dac_up, .dac_dn, .vin,
        .cmp_hi, .cmp_lo);

    always #(PERIOD / 2) clk = ~clk;

    // Each conversion holds its own point of the sine from its start to its DONE, as in
    // benches/model_dc.sv, so the tone stays coherent whatever the clock period rounds to.
    initial begin
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "no +codes file given");
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("amplitude_dbfs=%f", amplitude_dbfs));
        void'($value$plusargs("vref=%f", vref));
        if (points < 64 || (points & (points - 1)) != 0)
            $fatal(1, "+points=%0d is not a power of two of at least 64", points);
        if (cycles < 1 || cycles % 2 == 0 || 2 * cycles >= points)
            $fatal(1, "+cycles=%0d must be odd and below half of %0d", cycles, points);
        amplitude = vref * 10.0 ** (amplitude_dbfs / 20.0);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);

        #(1.5 * PERIOD) pd = 1'b0;
        @(posedge done);
        for (int k = 0; k < points; k++) begin
            #1 vin = amplitude * $sin(2.0 * PI * cycles * k / points);
            @(posedge done);
            #1 $fdisplay(file, "%0d", code);
        end
        $fclose(file);
        $finish;
    end

    // after the plusargs are read
    initial begin
        #1;
        #((points + 200) * 12 * PERIOD);
        $fatal(1, "no DONE for too long");
    end

endmodule
