// Self-checking bench of the sequencer, with digits from the bench or from the core model

`timescale 1ns / 1ps

module sequencer_bench;

    localparam real PERIOD = 833.333;
    localparam real HIGH_TIME = 416.667;
    localparam real SAMPLE_DELAY = 1.0;
    localparam real DECISION_DELAY = 10.0;
    localparam real PD_DELAY = 100.0;
    localparam real TIME_LIMIT = 20.0e6;
    localparam int WAKE_EDGES = 5;
    localparam int LAST_CYCLE = 11;
    localparam int RANDOM_PATTERNS = 100;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic       cmp_hi;
    logic       cmp_lo;
    logic       run;
    logic       smp;
    logic       xfer;
    logic       sel_a;
    logic       dac_up;
    logic       dac_dn;
    logic       ready;
    logic       done;
    logic [9:0] code;

    logic       model_hi;
    logic       model_lo;
    logic       bench_hi = 1'b0;
    logic       bench_lo = 1'b0;
    logic       from_model = 1'b0;
    logic       junk = 1'b1;
    real        vin = 0.0;

    int         failures = 0;
    int         junk_seed = 7;
    int         pattern_seed = 11;
    logic [9:0] last_code;
    realtime    edge_time;
    realtime    ready_rise;

    // Comparator pair {hi, lo} for each of D1 to D10
    logic [1:0] pair [1:10];

    real        dc_inputs [0:7];
    int         dc_codes [0:7];

    assign cmp_hi = from_model ? model_hi : bench_hi;
    assign cmp_lo = from_model ? model_lo : bench_lo;

    sequencer dut (
        .clk, .pd, .cmp_hi, .cmp_lo, .run, .smp, .xfer, .sel_a, .dac_up, .dac_dn,
        .ready, .done, .code
    );

    adc_model core (
        .clk, .pd, .run, .smp, .xfer, .sel_a, .dac_up, .dac_dn, .vin,
        .cmp_hi(model_hi), .cmp_lo(model_lo)
    );

    always begin
        #(PERIOD - HIGH_TIME) clk = 1'b1;
        #(HIGH_TIME) clk = 1'b0;
    end

    always @(posedge clk)
        edge_time = $realtime;

    always @(posedge ready)
        ready_rise = $realtime;

    // Random comparator values in the cycles that take no digit
    always @(negedge clk)
        if (junk && !from_model)
            {bench_hi, bench_lo} = 2'($random(junk_seed));

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "sequencer bench did not finish in %0.0f ns", TIME_LIMIT);
    end

    // Checks

    function automatic void fail(string what);
        failures++;
        $display("FAIL %t: %s", $realtime, what);
    endfunction

    function automatic void check_bit(string what, logic seen, logic expected);
        if (seen !== expected)
            fail($sformatf("%s expected %b, saw %b", what, expected, seen));
    endfunction

    function automatic void check_code(string what, logic [9:0] seen, int expected);
        if (seen !== 10'(expected))
            fail($sformatf("%s expected code %0d, saw %0d", what, expected, seen));
    endfunction

    function automatic void check_code_holds(string what);
        if (code !== last_code)
            fail($sformatf("%s expected code %0d to hold, saw %0d", what, last_code, code));
    endfunction

    function automatic int decision(logic hi, logic lo);
        if (hi === 1'b1 && lo === 1'b0)
            return 1;
        if (hi === 1'b0 && lo === 1'b1)
            return -1;
        return 0;
    endfunction

    // The switch plan lines in a cycle, with the decision taken at the edge that started it
    function automatic void check_lines(string where, int cycle, int last);
        string at;
        at = $sformatf("%s, cycle %0d:", where, cycle);
        check_bit({at, " run"}, run, 1'b1);
        check_bit({at, " READY"}, ready, 1'b1);
        check_bit({at, " smp"}, smp, cycle == LAST_CYCLE || cycle == 0);
        check_bit({at, " xfer"}, xfer, cycle == 1);
        check_bit({at, " sel_a"}, sel_a, cycle % 2 == 1 && cycle <= 9);
        check_bit({at, " dac_up"}, dac_up, cycle >= 2 && cycle <= 10 && last == 1);
        check_bit({at, " dac_dn"}, dac_dn, cycle >= 2 && cycle <= 10 && last == -1);
    endfunction

    function automatic void check_asleep(string where);
        check_bit({where, " READY"}, ready, 1'b0);
        check_bit({where, " run"}, run, 1'b0);
        check_bit({where, " DONE"}, done, 1'b0);
    endfunction

    // Ideal redundant-digit correction, code = (S + 1024) / 2 with S = sum of D_i 2^(10-i)
    function automatic int corrected(int sum);
        return (sum + 1024) / 2;
    endfunction

    function automatic int pattern_code();
        int sum;
        sum = 0;
        for (int i = 1; i <= 10; i++)
            sum = 2 * sum + decision(pair[i][1], pair[i][0]);
        return corrected(sum);
    endfunction

    function automatic string pattern_name();
        string name;
        name = "digits ";
        for (int i = 1; i <= 10; i++)
            case (pair[i])
                2'b10: name = {name, "+"};
                2'b01: name = {name, "-"};
                2'b00: name = {name, "0"};
                default: name = {name, "b"};
            endcase
        return name;
    endfunction

    function automatic void set_digits(int first, int last, int digit);
        for (int i = first; i <= last; i++)
            pair[i] = digit > 0 ? 2'b10 : digit < 0 ? 2'b01 : 2'b00;
    endfunction

    // Sequences

    task automatic next_edge();
        @(posedge clk);
        #(SAMPLE_DELAY);
    endtask

    // PD falls `lead` before the rising edge that is the first to count
    task automatic wake(string where, real lead);
        @(posedge clk);
        #(PERIOD - lead);
        ready_rise = -1.0;
        pd = 1'b0;
        for (int edge_count = 1; edge_count <= WAKE_EDGES; edge_count++) begin
            string at;
            next_edge();
            at = $sformatf("%s, edge %0d after PD fell:", where, edge_count);
            check_bit({at, " READY"}, ready, edge_count == WAKE_EDGES);
            check_bit({at, " run"}, run, edge_count == WAKE_EDGES);
            check_bit({at, " DONE"}, done, 1'b0);
            check_code_holds(at);
        end
        if (ready === 1'b1 && ready_rise != edge_time)
            fail($sformatf("%s: expected READY to rise at the edge at %t, saw it at %t",
                           where, edge_time, ready_rise));
    endtask

    // One conversion, entered just after the edge that starts its cycle 0 and left just
    // after the edge that ends it with DONE
    task automatic convert(string where, int expected);
        int sum;
        int taken;
        sum = 0;
        junk = 1'b0;
        check_lines(where, 0, 0);
        for (int cycle = 0; cycle <= LAST_CYCLE; cycle++) begin
            @(negedge clk);
            if (!from_model) begin
                if (cycle >= 1 && cycle <= 10)
                    {bench_hi, bench_lo} = pair[cycle];
                else
                    {bench_hi, bench_lo} = 2'($random(junk_seed));
            end
            #(DECISION_DELAY);
            taken = decision(cmp_hi, cmp_lo);
            if (cycle >= 1 && cycle <= 10)
                sum = 2 * sum + taken;
            next_edge();
            if (cycle < LAST_CYCLE) begin
                check_bit($sformatf("%s, edge %0d of the conversion: DONE", where, cycle + 1),
                          done, 1'b0);
                check_code_holds($sformatf("%s, edge %0d of the conversion:", where, cycle + 1));
                check_lines(where, cycle + 1, taken);
            end
        end
        check_bit({where, ", twelfth edge: DONE"}, done, 1'b1);
        check_code({where, ":"}, code, expected);
        if (from_model)
            check_code({where, ", against the digits that the model gave:"}, code, corrected(sum));
        last_code = code;
    endtask

    task automatic convert_pattern();
        convert(pattern_name(), pattern_code());
    endtask

    task automatic convert_input(int index);
        vin = dc_inputs[index];
        convert($sformatf("input %0.4f V", vin), dc_codes[index]);
    endtask

    // PD rises in the middle of `cut_cycle` of a conversion and is held for `held_edges` edges
    task automatic interrupt(string where, int cut_cycle, int held_edges);
        junk = 1'b1;
        check_lines(where, 0, 0);
        for (int cycle = 0; cycle < cut_cycle; cycle++) begin
            int taken;
            @(negedge clk);
            #(DECISION_DELAY);
            taken = decision(cmp_hi, cmp_lo);
            next_edge();
            check_bit($sformatf("%s, edge %0d of the conversion: DONE", where, cycle + 1),
                      done, 1'b0);
            check_lines(where, cycle + 1, taken);
        end
        @(negedge clk);
        #(PD_DELAY);
        pd = 1'b1;
        #(SAMPLE_DELAY);
        check_asleep({where, ", as PD rose:"});
        for (int edge_count = 1; edge_count <= held_edges; edge_count++) begin
            next_edge();
            check_asleep($sformatf("%s, edge %0d in power-down:", where, edge_count));
        end
        // PD clears the code, and from here it must hold until the next DONE
        last_code = code;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        dc_inputs = '{-0.375, -0.1015, -0.0985, -0.0305, 0.0985, 0.1015, 0.2535, 0.375};
        dc_codes = '{32, 382, 386, 473, 638, 642, 836, 992};

        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            next_edge();
            check_asleep($sformatf("PD high from the start, edge %0d:", edge_count));
        end
        last_code = code;

        wake("PD falling 1 ns before an edge", 1.0);

        // Both ends of the code range and the codes next to them
        set_digits(1, 10, 1);
        convert_pattern();
        set_digits(1, 10, -1);
        convert_pattern();
        set_digits(1, 10, 0);
        convert_pattern();
        for (int digit = -1; digit <= 1; digit += 2) begin
            set_digits(1, 10, digit);
            set_digits(10, 10, 0);
            convert_pattern();
            set_digits(10, 10, -digit);
            convert_pattern();
        end

        // One digit alone in each place
        for (int place = 1; place <= 10; place++)
            for (int digit = -1; digit <= 1; digit += 2) begin
                set_digits(1, 10, 0);
                set_digits(place, place, digit);
                convert_pattern();
            end

        // A digit and a later one of the other sign carry or borrow through every place
        // between them, so these give carries of every length from every place.
        for (int first = 1; first <= 9; first++)
            for (int second = first + 1; second <= 10; second++)
                for (int digit = -1; digit <= 1; digit += 2) begin
                    set_digits(1, 10, 0);
                    set_digits(first, first, digit);
                    set_digits(second, second, -digit);
                    convert_pattern();
                    set_digits(second, 10, -digit);
                    convert_pattern();
                end

        // Random pairs, among them both comparators high, which the sequencer takes as 0
        for (int count = 0; count < RANDOM_PATTERNS; count++) begin
            for (int i = 1; i <= 10; i++)
                pair[i] = 2'($random(pattern_seed));
            convert_pattern();
        end

        // DC inputs through the model
        from_model = 1'b1;
        for (int index = 0; index <= 7; index++)
            convert_input(index);

        // PD in the middle of a conversion, released just after an edge
        vin = dc_inputs[6];
        interrupt("PD in cycle 6", 6, 3);
        wake("PD falling 1 ns after an edge", PERIOD - 1.0);
        convert_input(6);
        from_model = 1'b0;
        set_digits(1, 10, 0);
        set_digits(2, 2, 1);
        set_digits(5, 9, -1);
        convert_pattern();

        // PD in the last cycle, so DONE must not come, released in the middle of a cycle
        interrupt("PD in cycle 11", LAST_CYCLE, 2);
        wake("PD falling between edges", PERIOD / 2.0 + PD_DELAY);
        convert_pattern();
        from_model = 1'b1;
        convert_input(1);

        next_edge();
        check_bit("edge after the last DONE: DONE", done, 1'b0);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
