// Self-checking bench of sevlume_cal around the real-number model, with the reset test
`timescale 1ns / 1ps

module logic_tb;

    // parameters
    localparam real PERIOD_NS = 10000.0;
    localparam real UNIT_A    = 75.0e-6 / 255.0;
    localparam real GAIN      = 10.0;
    localparam real TARGET_V  = 1.0;

    // The comparator's threshold above TARGET_V in the model at its nominal defaults.
    parameter real OFFSET_V = 0.0;

    // timing rules of the search
    localparam real SETTLE_NS  = 60000.0;           // reset to first strobe, for the bias start-up
    localparam real TRIAL_NS   = 4.0 * PERIOD_NS;   // trial code to its strobe, RREF CF settling
    localparam real RELEASE_NS = PERIOD_NS;         // last code change to RSTSW falling

    localparam int SEARCH_LIMIT  = 80;    // periods from the start of a search to done
    localparam int HOLD_PERIODS  = 3;
    localparam int REPORT_LIMIT  = 20;
    localparam int OUTPUT_COUNT  = 13;

    // signals
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    real        rsens = 2000.0;
    real        vr;
    real        i_out;
    logic [7:0] code;
    logic       half;
    logic       rst_sw;
    logic       cmp_clk;
    logic       cmp;
    logic       done;

    logic [7:0] cal_code;
    logic       cal_half;
    logic       cal_rst_sw;
    logic       cal_cmp_clk;
    logic       cal_done;

    // DUT
    sevlume_model model (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .rsens   (rsens),
        .vr      (vr),
        .i_out   (i_out),
        .code    (code),
        .half    (half),
        .rst_sw  (rst_sw),
        .cmp_clk (cmp_clk),
        .cmp     (cmp),
        .done    (done)
    );

    // The reset test watches a second sevlume_cal of its own, fed with the model's comparator, since the
    // instance inside the model is not ours to name.
    sevlume_cal calibration (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .cmp     (cmp),
        .code    (cal_code),
        .half    (cal_half),
        .rst_sw  (cal_rst_sw),
        .cmp_clk (cal_cmp_clk),
        .done    (cal_done)
    );

    // clock
    always #(PERIOD_NS / 2.0) clk = ~clk;

    // nominal law
    function automatic real drop(input int dac_code, input bit half_on, input real resistance);
        return GAIN * (102.0 + dac_code + (half_on ? 0.5 : 0.0)) * UNIT_A * resistance;
    endfunction

    // Sensor whose search ends at result_code, with the final drop a quarter LSB above (position 0.25)
    // or below (0.75) the target: every decision then has at least a quarter LSB of margin.
    function automatic real sensor_for(input int result_code, input real position);
        return (TARGET_V + OFFSET_V) / (GAIN * (102.0 + result_code + position) * UNIT_A);
    endfunction

    function automatic int expected_code(input real resistance);
        int result;
        result = 0;
        for (int bit_number = 7; bit_number >= 0; bit_number--) begin
            if (drop(result | (1 << bit_number), 1'b0, resistance) <= TARGET_V + OFFSET_V) begin
                result = result | (1 << bit_number);
            end
        end
        return result;
    endfunction

    function automatic int expected_trial(input int result_code, input int bit_number);
        return (result_code & ~((1 << (bit_number + 1)) - 1)) | (1 << bit_number);
    endfunction

    // record of the running search
    real   search_begin;
    real   last_dac_change;
    int    strobe_count;
    int    strobe_code [0:15];
    bit    strobe_half [0:15];
    int    timing_misses;
    string timing_note;
    int    failures;
    int    results;
    int    reported;
    real   worst_law_lsb = 0.0;

    // Icarus returns an empty string from a conditional expression of strings, hence the if.
    function automatic string joined(input string notes, input string note);
        if (notes == "") joined = note;
        else joined = {notes, "; ", note};
    endfunction

    task automatic clear_record(input real begin_time);
        search_begin  = begin_time;
        strobe_count  = 0;
        timing_misses = 0;
        timing_note   = "";
    endtask

    always @(code or half) begin
        last_dac_change = $realtime;
    end

    // Both checks look 1 ns after the edge, so a code change on the same edge is always seen.
    real strobe_time;
    real fall_time;

    // strobes: code settled, half-unit leg off, first one after the bias has started
    always @(posedge cmp_clk) begin
        strobe_time = $realtime;
        #1;
        if (strobe_count < 16) begin
            strobe_code[strobe_count] = code;
            strobe_half[strobe_count] = half;
        end
        if (strobe_time - last_dac_change < TRIAL_NS - 1.0) begin
            timing_misses++;
            timing_note = joined(timing_note, $sformatf("strobe %0d %.0f ns after a code change",
                                                        strobe_count, strobe_time - last_dac_change));
        end
        if (strobe_count == 0 && strobe_time - search_begin < SETTLE_NS - 1.0) begin
            timing_misses++;
            timing_note = joined(timing_note, $sformatf("first strobe %.0f ns after the search began",
                                                        strobe_time - search_begin));
        end
        strobe_count++;
    end

    // the switch opens only once VREFDAC has settled on the final code and half-unit leg
    always @(negedge rst_sw) begin
        fall_time = $realtime;
        #1;
        if (fall_time - last_dac_change < RELEASE_NS - 1.0) begin
            timing_misses++;
            timing_note = joined(timing_note, $sformatf("RSTSW fell %.0f ns after the last code change",
                                                        fall_time - last_dac_change));
        end
    end

    task automatic report_result(input string label, input bit passed, input string detail);
        results++;
        if (!passed) begin
            failures++;
            if (reported < REPORT_LIMIT) begin
                $display("FAIL %s: %s", label, detail);
                reported++;
            end
        end
    endtask

    // search begins
    task automatic begin_by_reset(input real resistance);
        @(negedge clk);
        rst_n = 1'b0;
        rsens = resistance;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        clear_record($realtime);
    endtask

    task automatic begin_by_start(input real resistance, input int pulse_periods);
        @(negedge clk);
        start = 1'b1;
        rsens = resistance;
        repeat (pulse_periods) @(negedge clk);
        start = 1'b0;

        // the search begins at the last edge that saw start
        clear_record($realtime - PERIOD_NS / 2.0);
    endtask

    // wait for done, then check the result, the strobes and the hold
    task automatic finish_search(input real resistance, input string label);
        int    target;
        int    periods;
        int    strobes_at_done;
        logic [7:0] code_at_done;
        bit    passed;
        string detail;

        target  = expected_code(resistance);
        periods = 0;
        while (done !== 1'b1 && periods < SEARCH_LIMIT) begin
            @(posedge clk);
            periods++;
        end
        #1;
        passed = 1'b1;
        detail = "";

        if (done !== 1'b1) begin
            passed = 1'b0;
            detail = $sformatf("no done within %0d periods", SEARCH_LIMIT);
        end
        if (code !== 8'(target) || half !== 1'b1 || rst_sw !== 1'b0) begin
            passed = 1'b0;
            detail = joined(detail, $sformatf("code %0d half %b rst_sw %b, expected code %0d half 1 rst_sw 0",
                                              code, half, rst_sw, target));
        end
        if (strobe_count != 8) begin
            passed = 1'b0;
            detail = joined(detail, $sformatf("%0d strobes", strobe_count));
        end else begin
            for (int index = 0; index < 8; index++) begin
                if (strobe_code[index] != expected_trial(target, 7 - index) || strobe_half[index]) begin
                    passed = 1'b0;
                    detail = joined(detail, $sformatf("strobe %0d at code %0d half %b, expected %0d half 0",
                                                      index, strobe_code[index], strobe_half[index],
                                                      expected_trial(target, 7 - index)));
                end
            end
        end
        if (timing_misses != 0) begin
            passed = 1'b0;
            detail = joined(detail, timing_note);
        end

        // the model's current against the nominal law, a note for the offset and gain this bench assumes
        if (done === 1'b1 && !$isunknown(code)) begin
            real deviation;
            deviation = (i_out - GAIN * (102.5 + code) * UNIT_A) / (GAIN * UNIT_A);
            if (deviation < 0.0) deviation = -deviation;
            if (deviation > worst_law_lsb) worst_law_lsb = deviation;
        end

        // the code holds and the comparator rests
        strobes_at_done = strobe_count;
        code_at_done    = code;
        repeat (HOLD_PERIODS) @(posedge clk);
        #1;
        if (strobe_count != strobes_at_done || code !== code_at_done || half !== 1'b1 ||
            rst_sw !== 1'b0 || done !== 1'b1) begin
            passed = 1'b0;
            detail = joined(detail, $sformatf("moved while holding (code %0d half %b rst_sw %b done %b)",
                                              code, half, rst_sw, done));
        end

        report_result($sformatf("%s, %.2f Ohm", label, resistance), passed, detail);
    endtask

    // reset acts at once, without a clock edge
    task automatic check_reset_state(input string label);
        bit passed;
        passed = (code === 8'h00 && half === 1'b0 && rst_sw === 1'b1 && cmp_clk === 1'b0 &&
                  done === 1'b0);
        report_result(label, passed, $sformatf("in reset: code %0d half %b rst_sw %b cmp_clk %b done %b",
                                               code, half, rst_sw, cmp_clk, done));
    endtask

    // unknown-value monitor, from 1 ns after reset is first asserted
    bit    monitoring = 1'b0;
    bit    unknown_seen [OUTPUT_COUNT];
    string output_name [OUTPUT_COUNT] = '{
        "model.vr", "model.i_out", "model.code", "model.half", "model.rst_sw", "model.cmp_clk",
        "model.cmp", "model.done", "sevlume_cal.code", "sevlume_cal.half", "sevlume_cal.rst_sw",
        "sevlume_cal.cmp_clk", "sevlume_cal.done"
    };
    int    samples = 0;

    function automatic bit not_a_number(input real value);
        return value != value || value > 1.0e30 || value < -1.0e30;
    endfunction

    task automatic check_outputs();
        bit unknown [OUTPUT_COUNT];
        if (!monitoring) return;
        samples++;
        unknown[0]  = not_a_number(vr);
        unknown[1]  = not_a_number(i_out);
        unknown[2]  = $isunknown(code);
        unknown[3]  = $isunknown(half);
        unknown[4]  = $isunknown(rst_sw);
        unknown[5]  = $isunknown(cmp_clk);
        unknown[6]  = $isunknown(cmp);
        unknown[7]  = $isunknown(done);
        unknown[8]  = $isunknown(cal_code);
        unknown[9]  = $isunknown(cal_half);
        unknown[10] = $isunknown(cal_rst_sw);
        unknown[11] = $isunknown(cal_cmp_clk);
        unknown[12] = $isunknown(cal_done);
        for (int index = 0; index < OUTPUT_COUNT; index++) begin
            if (unknown[index] && !unknown_seen[index]) begin
                unknown_seen[index] = 1'b1;
                $display("UNKNOWN %s at %.0f ns", output_name[index], $realtime);
            end
        end
    endtask

    always @(code, half, rst_sw, cmp_clk, cmp, done, cal_code, cal_half, cal_rst_sw, cal_cmp_clk,
             cal_done) begin
        check_outputs();
    end
    always @(posedge clk or negedge clk) begin
        #1 check_outputs();
    end
    always #1000 check_outputs();

    // control
    initial begin : control
        int  target;
        real position;
        real resistance;

        failures = 0;
        results  = 0;
        reported = 0;
        for (int index = 0; index < OUTPUT_COUNT; index++) unknown_seen[index] = 1'b0;

        // reset from the start, every output known 1 ns later
        rsens = sensor_for(128, 0.25);
        #100;
        rst_n = 1'b0;
        #1;
        monitoring = 1'b1;
        check_outputs();
        check_reset_state("reset at power-up");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        clear_record($realtime);
        finish_search(rsens, "first search after reset");

        // every code, each with its final drop above and below the target; a start pulse after each
        // search, and a reset before every 32nd
        for (int sweep = 0; sweep < 512; sweep++) begin
            target   = sweep / 2;
            position = (sweep % 2 == 0) ? 0.25 : 0.75;
            resistance = sensor_for(target, position);
            if (expected_code(resistance) != target) begin
                $fatal(1, "bench: sensor %.3f Ohm gives code %0d, not %0d", resistance,
                       expected_code(resistance), target);
            end
            if (sweep % 32 == 0) begin
                begin_by_reset(resistance);
            end else begin
                begin_by_start(resistance, 1);
            end
            finish_search(resistance, $sformatf("code %0d at %.2f of its step", target, position));
        end

        // a start pulse at every period of a running search, one or three periods long, with a new sensor
        for (int offset = 1; offset <= 50; offset++) begin
            begin_by_start(sensor_for((offset * 37) % 256, 0.75), 1);
            repeat (offset) @(negedge clk);
            resistance = sensor_for((offset * 91 + 5) % 256, 0.25);
            begin_by_start(resistance, (offset % 5 == 0) ? 3 : 1);
            finish_search(resistance, $sformatf("start pulse %0d periods into a search", offset));
        end

        // reset at every period of a running search, off the clock edges
        for (int offset = 1; offset <= 50; offset++) begin
            begin_by_start(sensor_for((offset * 53 + 11) % 256, 0.25), 1);
            repeat (offset) @(negedge clk);
            #(PERIOD_NS * 0.3);
            rst_n = 1'b0;
            #1;
            check_reset_state($sformatf("reset %0d periods into a search", offset));
            resistance = sensor_for((offset * 29 + 3) % 256, 0.75);
            rsens = resistance;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            clear_record($realtime);
            finish_search(resistance, $sformatf("search after a reset %0d periods into a search", offset));
        end

        // a start pulse after a search reruns it on the same sensor
        resistance = sensor_for(238, 0.25);
        begin_by_start(resistance, 1);
        finish_search(resistance, "1 kOhm search");
        begin_by_start(resistance, 1);
        finish_search(resistance, "1 kOhm search rerun by a start pulse");

        // figures
        $display("model current at done against the nominal law: worst %.4f LSB", worst_law_lsb);
        $display("results = %0d", results);
        $display("failures = %0d", failures);
        begin
            int count;
            count = 0;
            for (int index = 0; index < OUTPUT_COUNT; index++) count += unknown_seen[index];
            $display("output samples checked for unknown values: %0d", samples);
            $display("unknown_outputs = %0d", count);
        end
        $display("logic bench complete");
        $finish;
    end

    // The whole run is about 32,000 periods; a hung search stops here.
    initial begin : watchdog
        #(PERIOD_NS * 60000.0);
        $fatal(1, "bench: time limit reached");
    end

endmodule
