// DEMICA analog core, real-number model
//
// The model follows the sequencer lines as the clock generator decodes them. While idle,
// pair A tracks VIN and the sample taken at the falling CLK edge keeps its kT/C noise.
// Cycle 1 gives gain1 * vin + offset1 with its own noise, and every gain-2 cycle gives
// slope * v + offset - step with the slope, offset and sub-DAC steps of the pair in feedback.
// The step is the pair's dac_up for d = +1, minus its dac_down for d = -1 and zero at mid,
// each vref unless given. Both comparators decide on the new residue just after the falling
// edge and hold until the next.

`timescale 1ns / 1ps

module adc_model (
    input  logic clk,
    input  logic pd,
    input  logic run,
    input  logic smp,
    input  logic xfer,
    input  logic sel_a,
    input  logic dac_up,
    input  logic dac_dn,
    input  real  vin,
    output logic cmp_hi,
    output logic cmp_lo
);

    // Parameters of one corner, each overridden by a plusarg of the same name
    real vref;
    real gain1;
    real offset1;
    real slope_a;
    real offset_a;
    real slope_b;
    real offset_b;
    real dac_up_a;
    real dac_down_a;
    real dac_up_b;
    real dac_down_b;
    real threshold_hi;
    real threshold_lo;
    real sample_noise_rms;
    real cycle1_noise_rms;
    real residue_noise_rms;
    integer seed;

    real sample;
    real residue;
    real digit;

    initial begin
        vref = 0.4;
        gain1 = 1.0;
        offset1 = 0.0;
        slope_a = 2.0;
        offset_a = 0.0;
        slope_b = 2.0;
        offset_b = 0.0;
        threshold_hi = 0.1;
        threshold_lo = -0.1;
        sample_noise_rms = 0.0;
        cycle1_noise_rms = 0.0;
        residue_noise_rms = 0.0;
        seed = 1;
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("gain1=%f", gain1));
        void'($value$plusargs("offset1=%f", offset1));
        void'($value$plusargs("slope_a=%f", slope_a));
        void'($value$plusargs("offset_a=%f", offset_a));
        void'($value$plusargs("slope_b=%f", slope_b));
        void'($value$plusargs("offset_b=%f", offset_b));

        // sub-DAC steps, vref unless given
        dac_up_a = vref;
        dac_down_a = vref;
        dac_up_b = vref;
        dac_down_b = vref;
        void'($value$plusargs("dac_up_a=%f", dac_up_a));
        void'($value$plusargs("dac_down_a=%f", dac_down_a));
        void'($value$plusargs("dac_up_b=%f", dac_up_b));
        void'($value$plusargs("dac_down_b=%f", dac_down_b));

        void'($value$plusargs("threshold_hi=%f", threshold_hi));
        void'($value$plusargs("threshold_lo=%f", threshold_lo));
        void'($value$plusargs("sample_noise_rms=%f", sample_noise_rms));
        void'($value$plusargs("cycle1_noise_rms=%f", cycle1_noise_rms));
        void'($value$plusargs("residue_noise_rms=%f", residue_noise_rms));
        void'($value$plusargs("seed=%d", seed));
        sample = 0.0;
        residue = 0.0;
        cmp_hi = 1'b0;
        cmp_lo = 1'b0;
    end

    // One draw of unit variance, to a millionth
    function automatic real normal();
        normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real step(real d, real up, real down);
        step = d > 0.0 ? up : d < 0.0 ? -down : 0.0;
    endfunction

    // The amplify phase ends at the falling edge
    always @(negedge clk) begin
        if (!pd) begin
            digit = dac_up ? 1.0 : dac_dn ? -1.0 : 0.0;
            if (smp || !run) begin
                // pair B is cleared around the OTA and pair A tracks VIN
                sample = vin + sample_noise_rms * normal();
                residue = 0.0;
            end else if (xfer) begin
                // No draw while cycle 1 is noiseless, so that the other terms keep their
                // seeded sequence.
                residue = gain1 * sample + offset1;
                if (cycle1_noise_rms > 0.0)
                    residue = residue + cycle1_noise_rms * normal();
            end else if (sel_a) begin
                residue = slope_a * residue - step(digit, dac_up_a, dac_down_a) + offset_a
                          + residue_noise_rms * normal();
            end else begin
                residue = slope_b * residue - step(digit, dac_up_b, dac_down_b) + offset_b
                          + residue_noise_rms * normal();
            end

            // A PD that rises before the strobe keeps both comparators cleared.
            #3;
            if (!pd) begin
                cmp_hi = residue > threshold_hi;
                cmp_lo = residue < threshold_lo;
            end
        end
    end

    // power-down and its release
    always @(posedge pd or negedge pd) begin
        sample = 0.0;
        residue = 0.0;
        cmp_hi = 1'b0;
        cmp_lo = 1'b0;
    end

endmodule
