// Self-checking bench of sevlume_cal around the real-number model, with the sensor faults and the reset test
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
    localparam int OUTPUT_COUNT  = 19;

    // sensor faults: eight high samples in a row once done, behind two synchronising flip-flops
    localparam int FLAG_SAMPLES = 8;
    localparam int SYNC_EDGES   = 2;
    localparam real OPEN_OHM    = 1.0e6;
    localparam real SHORT_OHM   = 10.0;
    localparam real EDGE_GUARD_NS = 300.0;   // faults begin and end this far from a rising edge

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
    logic       monitor_open;
    logic       monitor_short;
    logic       sensor_open;
    logic       sensor_short;

    logic [7:0] cal_code;
    logic       cal_half;
    logic       cal_rst_sw;
    logic       cal_cmp_clk;
    logic       cal_done;
    logic       cal_sensor_open;
    logic       cal_sensor_short;

    // DUT
    sevlume_model model (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .rsens         (rsens),
        .vr            (vr),
        .i_out         (i_out),
        .code          (code),
        .half          (half),
        .rst_sw        (rst_sw),
        .cmp_clk       (cmp_clk),
        .cmp           (cmp),
        .done          (done),
        .monitor_open  (monitor_open),
        .monitor_short (monitor_short),
        .sensor_open   (sensor_open),
        .sensor_short  (sensor_short)
    );

    // The reset test watches a second sevlume_cal of its own, fed with the model's comparator and
    // monitor, since the instance inside the model is not ours to name.
    sevlume_cal calibration (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .cmp           (cmp),
        .monitor_open  (monitor_open),
        .monitor_short (monitor_short),
        .code          (cal_code),
        .half          (cal_half),
        .rst_sw        (cal_rst_sw),
        .cmp_clk       (cal_cmp_clk),
        .done          (cal_done),
        .sensor_open   (cal_sensor_open),
        .sensor_short  (cal_sensor_short)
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

    // output checks begin 1 ns after reset is first asserted
    bit    monitoring = 1'b0;

    // Flag scoreboard, by rising edge: the flag rises at edge n when the monitor was high before each of
    // edges n-9 to n-2 and done was high before each of edges n-7 to n, with no start pulse or reset in
    // between. Start and reset clear it. Levels are taken 1 ns before each edge and flags 1 ns after.
    localparam int HISTORY = 16;

    int    edge_number = 0;
    int    reset_edge  = 0;
    int    start_edge  = 0;
    bit    open_history  [HISTORY];
    bit    short_history [HISTORY];
    bit    done_history  [HISTORY];
    bit    before_open;
    bit    before_short;
    bit    before_done;
    bit    before_start;
    bit    expect_open  = 1'b0;
    bit    expect_short = 1'b0;
    int    flag_misses = 0;
    int    flag_misses_reported = 0;
    string flag_note = "";
    int    flag_edges_checked = 0;
    int    flags_expected = 0;
    int    edges_high_before_done = 0;

    function automatic bit window_full(input int edge_now, input bit use_short);
        int counted;
        int sampled;
        bit full;
        full = 1'b1;
        for (int back = 0; back < FLAG_SAMPLES; back++) begin
            counted = edge_now - back;
            sampled = counted - SYNC_EDGES;
            if (counted <= start_edge || sampled <= reset_edge || sampled < 1) full = 1'b0;
            else if (!done_history[counted % HISTORY]) full = 1'b0;
            else if (use_short && !short_history[sampled % HISTORY]) full = 1'b0;
            else if (!use_short && !open_history[sampled % HISTORY]) full = 1'b0;
        end
        return full;
    endfunction

    always @(negedge clk) begin
        #(PERIOD_NS / 2.0 - 1.0);
        before_open  = (monitor_open === 1'b1);
        before_short = (monitor_short === 1'b1);
        before_done  = (done === 1'b1);
        before_start = (start === 1'b1);
    end

    task automatic flag_miss(input string note);
        flag_misses++;
        if (flag_note == "") flag_note = note;
    endtask

    task automatic compare_flags(input string when);
        if (sensor_open !== expect_open || cal_sensor_open !== expect_open) begin
            flag_miss($sformatf("sensor_open %b (own instance %b), expected %b %s", sensor_open,
                                cal_sensor_open, expect_open, when));
        end
        if (sensor_short !== expect_short || cal_sensor_short !== expect_short) begin
            flag_miss($sformatf("sensor_short %b (own instance %b), expected %b %s", sensor_short,
                                cal_sensor_short, expect_short, when));
        end
    endtask

    real last_rise_time = -1.0;

    always @(posedge clk) begin
        last_rise_time = $realtime;
        edge_number++;
        open_history[edge_number % HISTORY]  = before_open;
        short_history[edge_number % HISTORY] = before_short;
        done_history[edge_number % HISTORY]  = before_done;
        if ((before_open || before_short) && !before_done && rst_n === 1'b1) edges_high_before_done++;
        if (rst_n !== 1'b1) begin
            reset_edge   = edge_number;
            expect_open  = 1'b0;
            expect_short = 1'b0;
        end else if (before_start) begin
            start_edge   = edge_number;
            expect_open  = 1'b0;
            expect_short = 1'b0;
        end else begin
            if (!expect_open && window_full(edge_number, 1'b0)) begin
                expect_open = 1'b1;
                flags_expected++;
            end
            if (!expect_short && window_full(edge_number, 1'b1)) begin
                expect_short = 1'b1;
                flags_expected++;
            end
        end
        #1;
        if (monitoring) begin
            flag_edges_checked++;
            compare_flags($sformatf("after edge %0d at %.0f ns", edge_number, $realtime - 1.0));
        end
    end

    // reset clears the flags and the synchronisers at once
    always @(negedge rst_n) begin
        reset_edge   = edge_number;
        expect_open  = 1'b0;
        expect_short = 1'b0;
        #1;
        if (monitoring) compare_flags($sformatf("1 ns into reset at %.0f ns", $realtime));
    end

    // flags move only at rising edges and at reset
    always @(sensor_open, sensor_short, cal_sensor_open, cal_sensor_short) begin
        if (monitoring && $realtime != last_rise_time && rst_n === 1'b1) begin
            flag_miss($sformatf("flag moved at %.0f ns, off the rising edge", $realtime));
        end
    end

    // flag timing from done and from the fault, in periods
    real done_rise_time;
    real open_rise_time;
    real short_rise_time;

    always @(posedge done) done_rise_time = $realtime;
    always @(posedge sensor_open) open_rise_time = $realtime;
    always @(posedge sensor_short) short_rise_time = $realtime;

    task automatic report_result(input string label, input bit passed, input string detail);
        results++;

        // any flag that differed from the expected one since the last result fails this one
        if (flag_misses != flag_misses_reported) begin
            passed = 1'b0;
            detail = joined(detail, $sformatf("%0d flag mismatches, first: %s",
                                              flag_misses - flag_misses_reported, flag_note));
            flag_misses_reported = flag_misses;
            flag_note = "";
        end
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
        if (done === 1'b1 && !$isunknown(code) && resistance > 900.0 && resistance < 3400.0) begin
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
                  done === 1'b0 && sensor_open === 1'b0 && sensor_short === 1'b0 &&
                  cal_sensor_open === 1'b0 && cal_sensor_short === 1'b0);
        report_result(label, passed, $sformatf("in reset: code %0d half %b rst_sw %b cmp_clk %b done %b flags %b%b",
                                               code, half, rst_sw, cmp_clk, done, sensor_open, sensor_short));
    endtask

    // unknown-value monitor, from 1 ns after reset is first asserted
    bit    unknown_seen [OUTPUT_COUNT];
    string output_name [OUTPUT_COUNT] = '{
        "model.vr", "model.i_out", "model.code", "model.half", "model.rst_sw", "model.cmp_clk",
        "model.cmp", "model.done", "sevlume_cal.code", "sevlume_cal.half", "sevlume_cal.rst_sw",
        "sevlume_cal.cmp_clk", "sevlume_cal.done", "model.monitor_open", "model.monitor_short",
        "model.sensor_open", "model.sensor_short", "sevlume_cal.sensor_open", "sevlume_cal.sensor_short"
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
        unknown[13] = $isunknown(monitor_open);
        unknown[14] = $isunknown(monitor_short);
        unknown[15] = $isunknown(sensor_open);
        unknown[16] = $isunknown(sensor_short);
        unknown[17] = $isunknown(cal_sensor_open);
        unknown[18] = $isunknown(cal_sensor_short);
        for (int index = 0; index < OUTPUT_COUNT; index++) begin
            if (unknown[index] && !unknown_seen[index]) begin
                unknown_seen[index] = 1'b1;
                $display("UNKNOWN %s at %.0f ns", output_name[index], $realtime);
            end
        end
    endtask

    always @(code, half, rst_sw, cmp_clk, cmp, done, cal_code, cal_half, cal_rst_sw, cal_cmp_clk,
             cal_done, monitor_open, monitor_short, sensor_open, sensor_short, cal_sensor_open,
             cal_sensor_short) begin
        check_outputs();
    end
    always @(posedge clk or negedge clk) begin
        #1 check_outputs();
    end
    always #1000 check_outputs();


    // random draws, fixed seed
    integer seed = 20261223;

    function automatic int random_below(input int limit);
        int value;
        value = $random(seed);
        if (value < 0) value = -value;
        return value % limit;
    endfunction

    // a sensor change between two rising edges, EDGE_GUARD_NS or more from each
    task automatic change_sensor_between_edges(input real resistance);
        @(posedge clk);
        #(EDGE_GUARD_NS + random_below(int'(PERIOD_NS - 2.0 * EDGE_GUARD_NS)));
        rsens = resistance;
    endtask

    // first rising edge after now
    function automatic real next_rise(input real now);
        real phase;
        phase = now - last_rise_time;
        return last_rise_time + ((phase > 0.0) ? PERIOD_NS : 0.0);
    endfunction

    // rise time of one flag within a number of periods, or -1
    task automatic wait_flag(input bit use_short, input int periods, output real rise_time);
        int count;
        rise_time = -1.0;
        count = 0;
        while (rise_time < 0.0 && count < periods) begin
            @(posedge clk);
            #1;
            count++;
            if ((use_short ? sensor_short : sensor_open) === 1'b1) begin
                rise_time = use_short ? short_rise_time : open_rise_time;
            end
        end
    endtask

    function automatic string fault_name(input bit use_short);
        if (use_short) return "short";
        return "open";
    endfunction

    function automatic string begin_name(input bit by_reset);
        if (by_reset) return "reset";
        return "start";
    endfunction

    function automatic real fault_ohm(input bit use_short);
        return use_short ? SHORT_OHM : OPEN_OHM;
    endfunction

    // a healthy sensor of a random code, trimmed by a start pulse
    task automatic trim_healthy(output real resistance);
        resistance = sensor_for(random_below(256), (random_below(2) == 0) ? 0.25 : 0.75);
        begin_by_start(resistance, 1);
        finish_search(resistance, "healthy sensor before a fault case");
    endtask

    // flag figures
    real worst_from_done = 0.0;
    real best_from_done  = 1.0e12;
    real worst_from_fault = 0.0;
    real best_from_edge  = 1.0e12;
    real worst_from_edge = 0.0;

    task automatic note_from_done(input real periods);
        if (periods > worst_from_done) worst_from_done = periods;
        if (periods < best_from_done) best_from_done = periods;
    endtask

    // fault present at the start of the search: the flag eight periods after done
    task automatic fault_at_startup(input bit use_short, input real resistance, input bit by_reset);
        real rise_time;
        real periods;
        bit  passed;
        if (by_reset) begin_by_reset(resistance);
        else begin_by_start(resistance, 1);
        finish_search(resistance, $sformatf("search of a %s sensor (%.1f Ohm) by %s", fault_name(use_short),
                                            resistance, begin_name(by_reset)));
        wait_flag(use_short, 20, rise_time);
        periods = (rise_time - done_rise_time) / PERIOD_NS;
        passed  = rise_time >= 0.0 && periods == real'(FLAG_SAMPLES) &&
                  (use_short ? sensor_open : sensor_short) === 1'b0;
        if (rise_time >= 0.0) note_from_done(periods);
        report_result($sformatf("%s sensor at start-up by %s", fault_name(use_short), begin_name(by_reset)),
                      passed, $sformatf("flag %.2f periods after done, expected %0d (other flag %b)",
                                        rise_time < 0.0 ? -1.0 : periods, FLAG_SAMPLES,
                                        use_short ? sensor_open : sensor_short));
    endtask

    // fault after release: the flag nine edges after the first edge that sees it, then it holds
    task automatic fault_after_release(input bit use_short);
        real healthy;
        real fault_time;
        real first_edge;
        real rise_time;
        real periods;
        bit  passed;
        trim_healthy(healthy);
        repeat (random_below(30)) @(posedge clk);
        change_sensor_between_edges(fault_ohm(use_short));
        fault_time = $realtime;
        first_edge = next_rise(fault_time);
        wait_flag(use_short, 20, rise_time);
        periods = (rise_time - first_edge) / PERIOD_NS;
        passed  = rise_time >= 0.0 && periods == real'(FLAG_SAMPLES + SYNC_EDGES - 1);
        if (rise_time >= 0.0) begin
            if (periods > worst_from_edge) worst_from_edge = periods;
            if (periods < best_from_edge) best_from_edge = periods;
            if ((rise_time - fault_time) / PERIOD_NS > worst_from_fault) worst_from_fault = (rise_time - fault_time) / PERIOD_NS;
        end

        // the sensor heals and the flag holds
        repeat (random_below(5)) @(posedge clk);
        change_sensor_between_edges(healthy);
        repeat (20) @(posedge clk);
        #1;
        passed = passed && (use_short ? sensor_short : sensor_open) === 1'b1;
        report_result($sformatf("%s after release, %.1f Ohm trimmed", fault_name(use_short), healthy), passed,
                      $sformatf("flag %.2f periods after the first edge of the fault, expected %0d, then %b",
                                rise_time < 0.0 ? -1.0 : periods, FLAG_SAMPLES + SYNC_EDGES - 1,
                                use_short ? sensor_short : sensor_open));

        // a start pulse clears it, and the healthy sensor's search raises nothing
        begin_by_start(healthy, 1);
        #1;
        report_result($sformatf("%s flag cleared by a start pulse", fault_name(use_short)),
                      sensor_open === 1'b0 && sensor_short === 1'b0,
                      $sformatf("flags %b%b after the start edge", sensor_open, sensor_short));
        finish_search(healthy, "healthy search after a cleared flag");
    endtask

    // fault from a random period of a running search; the scoreboard holds the timing
    task automatic fault_during_search(input bit use_short);
        real healthy;
        int  periods;
        healthy = sensor_for(random_below(256), 0.25);
        begin_by_start(healthy, 1);
        repeat (random_below(SEARCH_LIMIT - 30)) @(posedge clk);
        change_sensor_between_edges(fault_ohm(use_short));
        periods = 0;
        while (done !== 1'b1 && periods < SEARCH_LIMIT) begin
            @(posedge clk);
            periods++;
        end
        repeat (FLAG_SAMPLES + SYNC_EDGES + 3) @(posedge clk);
        #1;
        report_result($sformatf("%s from a random period of a search", fault_name(use_short)),
                      done === 1'b1 && (use_short ? sensor_short : sensor_open) === 1'b1,
                      $sformatf("done %b flag %b", done, use_short ? sensor_short : sensor_open));
        change_sensor_between_edges(healthy);
    endtask

    // glitches of whole periods, placed between edges: length periods of fault, then healthy
    task automatic glitch(input real healthy, input bit use_short, input real length_ns);
        @(posedge clk);
        #(EDGE_GUARD_NS + random_below(int'(PERIOD_NS - 2.0 * EDGE_GUARD_NS - (length_ns > PERIOD_NS ? 0.0 : length_ns))));
        rsens = fault_ohm(use_short);
        #(length_ns);
        rsens = healthy;
    endtask

    task automatic glitches_below_filter(input bit use_short);
        real healthy;
        trim_healthy(healthy);

        // shorter than one period, and one to seven periods
        glitch(healthy, use_short, 100.0);
        glitch(healthy, use_short, 2000.0);
        for (int length = 1; length < FLAG_SAMPLES; length++) begin
            glitch(healthy, use_short, length * PERIOD_NS);
            repeat (2) @(posedge clk);
        end

        // seven, one healthy period, seven
        glitch(healthy, use_short, (FLAG_SAMPLES - 1) * PERIOD_NS);
        @(posedge clk);
        #(EDGE_GUARD_NS + random_below(int'(PERIOD_NS - 2.0 * EDGE_GUARD_NS)));
        rsens = fault_ohm(use_short);
        #((FLAG_SAMPLES - 1) * PERIOD_NS);
        rsens = healthy;
        repeat (FLAG_SAMPLES + SYNC_EDGES + 3) @(posedge clk);
        #1;
        report_result($sformatf("%s glitches of up to %0d periods", fault_name(use_short), FLAG_SAMPLES - 1),
                      sensor_open === 1'b0 && sensor_short === 1'b0,
                      $sformatf("flags %b%b", sensor_open, sensor_short));

        // eight periods set it
        glitch(healthy, use_short, FLAG_SAMPLES * PERIOD_NS);
        repeat (FLAG_SAMPLES + SYNC_EDGES + 3) @(posedge clk);
        #1;
        report_result($sformatf("%s of exactly %0d periods", fault_name(use_short), FLAG_SAMPLES),
                      (use_short ? sensor_short : sensor_open) === 1'b1,
                      $sformatf("flags %b%b", sensor_open, sensor_short));
    endtask

    // a healthy trimmed sensor drifts from 0.7 to 1.25 times its value, and steps there
    task automatic drift(input real trimmed);
        begin_by_start(trimmed, 1);
        finish_search(trimmed, "healthy sensor before its drift");
        for (int step = 1; step <= 30; step++) change_sensor_between_edges(trimmed * (1.0 - 0.3 * step / 30.0));
        for (int step = 1; step <= 110; step++) change_sensor_between_edges(trimmed * (0.7 + 0.55 * step / 110.0));
        repeat (20) @(posedge clk);
        change_sensor_between_edges(trimmed * 0.7);
        repeat (20) @(posedge clk);
        change_sensor_between_edges(trimmed * 1.25);
        repeat (20) @(posedge clk);
        #1;
        report_result($sformatf("%.1f Ohm drifting from 0.7 to 1.25 times", trimmed),
                      sensor_open === 1'b0 && sensor_short === 1'b0,
                      $sformatf("flags %b%b", sensor_open, sensor_short));

        // searches on the drifted sensor raise nothing either
        for (int scale = 0; scale < 2; scale++) begin
            begin_by_start(trimmed * (scale == 0 ? 0.7 : 1.25), 1);
            while (done !== 1'b1) @(posedge clk);
            repeat (FLAG_SAMPLES + SYNC_EDGES + 3) @(posedge clk);
            #1;
            report_result($sformatf("%.1f Ohm searched at %.2f times", trimmed, scale == 0 ? 0.7 : 1.25),
                          sensor_open === 1'b0 && sensor_short === 1'b0,
                          $sformatf("flags %b%b", sensor_open, sensor_short));
        end
    endtask

    // start or reset while a flag is pending or set; with the fault still there the flag comes back
    // eight periods after the new search's done
    task automatic clear_while_pending(input bit use_short, input int edges_in, input bit by_reset, input int start_periods);
        real healthy;
        real rise_time;
        real periods;
        bit  passed;
        string label;
        trim_healthy(healthy);
        change_sensor_between_edges(fault_ohm(use_short));
        repeat (edges_in) @(posedge clk);
        // Icarus returns an empty string from a conditional expression of strings, hence the if.
        if (by_reset) label = $sformatf("%s reset %0d edges into the fault", fault_name(use_short), edges_in);
        else label = $sformatf("%s start of %0d periods %0d edges into the fault", fault_name(use_short),
                               start_periods, edges_in);
        if (by_reset) begin
            #(EDGE_GUARD_NS + random_below(int'(PERIOD_NS - 2.0 * EDGE_GUARD_NS)));
            rst_n = 1'b0;
            #1;
            check_reset_state(label);
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            clear_record($realtime);
        end else begin
            begin_by_start(fault_ohm(use_short), start_periods);
        end
        finish_search(fault_ohm(use_short), {label, ", search"});
        wait_flag(use_short, 20, rise_time);
        periods = (rise_time - done_rise_time) / PERIOD_NS;
        passed  = rise_time >= 0.0 && periods == real'(FLAG_SAMPLES);
        if (rise_time >= 0.0) note_from_done(periods);
        report_result({label, ", flag again"}, passed,
                      $sformatf("flag %.2f periods after done, expected %0d", rise_time < 0.0 ? -1.0 : periods,
                                FLAG_SAMPLES));
    endtask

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

        // sensor faults: at start-up, after release, from inside a search
        for (int use_short = 0; use_short < 2; use_short++) begin
            fault_at_startup(use_short[0], fault_ohm(use_short[0]), 1'b1);
            fault_at_startup(use_short[0], fault_ohm(use_short[0]), 1'b0);
            fault_at_startup(use_short[0], use_short ? 0.0 : 1.0e9, 1'b0);
        end
        for (int index = 0; index < 40; index++) fault_after_release(index % 2 == 1);
        for (int index = 0; index < 30; index++) fault_during_search(index % 2 == 1);

        // glitches below the filter and the first length that sets it
        for (int use_short = 0; use_short < 2; use_short++) glitches_below_filter(use_short[0]);

        // healthy sensors drifting, from the ends of the code range and between
        drift(sensor_for(255, 0.25));
        drift(sensor_for(238, 0.25));
        drift(sensor_for(68, 0.75));
        drift(sensor_for(11, 0.75));
        drift(sensor_for(0, 0.75));

        // start and reset while a flag is pending, and once it is set
        for (int use_short = 0; use_short < 2; use_short++) begin
            for (int edges_in = 1; edges_in <= FLAG_SAMPLES + SYNC_EDGES + 2; edges_in++) begin
                clear_while_pending(use_short[0], edges_in, 1'b0, (edges_in % 4 == 0) ? 3 : 1);
                clear_while_pending(use_short[0], edges_in, 1'b1, 1);
            end
        end

        // figures
        $display("flag after done, fault present at the search: %.2f to %.2f periods", best_from_done, worst_from_done);
        $display("flag after the first edge that sees a fault after release: %.2f to %.2f periods, at most %.2f periods after the fault",
                 best_from_edge, worst_from_edge, worst_from_fault);
        $display("flag checks: %0d edges, %0d flags expected", flag_edges_checked, flags_expected);
        $display("edges with OPEN or SHORT high before done, out of reset: %0d", edges_high_before_done);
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
