`timescale 1ns / 10ps

// Self-checking bench of the trim search, with a comparator that trips where the model says
module sar_bench;

    localparam int CODES = 32;
    localparam int THRESHOLD_UV = 250000;
    localparam int SWEEP_MARGIN_UV = 5000;
    localparam int SWEEP_STEP_UV = 250;
    localparam int SEARCH_GATES = 6;
    localparam int HOLD_GATES = 4;
    localparam int IDLE_GATES = 4;
    localparam int SHOWN_FAILURES = 10;
    localparam logic [4:0] MIDSCALE = 5'b10000;

    // the macro's gate: CLK high for 5 ns in every 510 ns
    localparam real CLK_HIGH = 5.0;
    localparam real HALF_OFF = 252.5;

    logic clk = 1'b0;
    logic rstn;
    logic cal = 1'b0;
    logic load = 1'b0;
    logic [4:0] code_in = 5'b00000;
    logic decision = 1'b0;
    logic [4:0] code;
    logic done;

    trim_sar dut (
        .clk(clk), .rstn(rstn), .cal(cal), .load(load), .code_in(code_in), .decision(decision),
        .code(code), .done(done)
    );

    int trip_uv [CODES];
    int offset_uv = 0;
    int failures = 0;
    int gates = 0;
    int loads = 0;
    int idle_count = 0;
    bit started = 1'b0;
    real last_fall = 0.0;
    real last_reset = 0.0;

    // Trip table
    task automatic read_table;
        string path;
        int file;
        int value;
        if (!$value$plusargs("table=%s", path))
            $fatal(1, "no trip table given (+table=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "can't open the trip table %s", path);
        for (int index = 0; index < CODES; index++) begin
            if ($fscanf(file, "%d", value) != 1)
                $fatal(1, "the trip table %s ends at code %0d, short of %0d codes", path, index, CODES);
            trip_uv[index] = value;
        end
        if ($fscanf(file, "%d", value) == 1)
            $fatal(1, "the trip table %s holds more than %0d codes", path, CODES);
        $fclose(file);
        for (int index = 1; index < CODES; index++)
            if (trip_uv[index] >= trip_uv[index - 1])
                $fatal(1, "trip point of code %0d (%0d uV) is not below that of code %0d (%0d uV)",
                       index, trip_uv[index], index - 1, trip_uv[index - 1]);
    endtask

    // Comparator and the codes a search must reach
    function automatic logic reads_high(input logic [4:0] trial);
        if (^trial === 1'bx)
            return 1'bx;
        return THRESHOLD_UV > trip_uv[trial] + offset_uv;
    endfunction

    // a binary search ends on the highest code that reads 0, or on 0 where every code reads 1
    function automatic int searched_code;
        int result = 0;
        for (int trial = 1; trial < CODES; trial++)
            if (!reads_high(trial))
                result = trial;
        return result;
    endfunction

    function automatic int distance_uv(input int trial);
        int difference = trip_uv[trial] + offset_uv - THRESHOLD_UV;
        return difference < 0 ? -difference : difference;
    endfunction

    function automatic int closest_code;
        int best = 0;
        for (int trial = 1; trial < CODES; trial++)
            if (distance_uv(trial) < distance_uv(best))
                best = trial;
        return best;
    endfunction

    // Failures
    task automatic fail(input string text);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL at %0.1f ns, offset %0d uV: %s", $realtime, offset_uv, text);
    endtask

    always @(negedge clk)
        last_fall = $realtime;

    always @(negedge rstn)
        last_reset = $realtime;

    always @(code or done)
        if (started && $realtime != last_fall && $realtime != last_reset)
            fail($sformatf("CODE or DONE moved to %b %b away from a falling CLK edge or RSTN", code, done));

    // One gate. The strobe delay steps through 0.5 to 3 ns, since OUT may settle anywhere in that window.
    // A forced gate puts level on DECISION in place of the comparator's answer.
    task automatic gate(input bit forced = 1'b0, input logic level = 1'b0);
        real strobe_delay;
        strobe_delay = 0.5 + 0.5 * (gates % 6);
        #(HALF_OFF) clk = 1'b1;
        #(strobe_delay) decision = forced ? level : reads_high(code);
        #(CLK_HIGH - strobe_delay) clk = 1'b0;
        #(HALF_OFF);
        gates++;
    endtask

    // A load of some code other than 10000, which the next search must ignore
    task automatic load_other;
        logic [4:0] value;
        value = 5'((loads * 13 + 5) % CODES);
        if (value == MIDSCALE)
            value = MIDSCALE - 5'd1;
        loads++;
        cal = 1'b0;
        load = 1'b1;
        code_in = value;
        gate();
        if (code !== value || done !== 1'b0)
            fail($sformatf("a load of %b gave code %b and DONE %b", value, code, done));
        load = 1'b0;
        code_in = ~value;
    endtask

    // The first gate_count gates of a search that CAL has started, checked after each falling edge
    task automatic search(input int gate_count);
        logic [4:0] result;
        int expected;
        int closest;
        for (int index = 1; index <= gate_count; index++) begin
            gate();
            if (index == 1 && code !== MIDSCALE)
                fail($sformatf("the search started from %b, not 10000", code));
            if (index < SEARCH_GATES && done !== 1'b0)
                fail($sformatf("DONE is %b after gate %0d of the search", done, index));
            if (index == SEARCH_GATES) begin
                result = code;
                expected = searched_code();
                closest = closest_code();
                if (done !== 1'b1)
                    fail($sformatf("DONE is %b after the sixth gate of the search", done));
                if (code !== 5'(expected))
                    fail($sformatf("the search ended at %b, where a binary search gives %b",
                                   code, 5'(expected)));
                if (^code === 1'bx || int'(code) > closest + 1 || int'(code) < closest - 1)
                    fail($sformatf("the search ended at %b, more than one LSB from the closest code %b",
                                   code, 5'(closest)));
            end
            if (index > SEARCH_GATES && (code !== result || done !== 1'b1))
                fail($sformatf("the code %b and DONE moved to %b %b while CAL stayed high", result, code, done));
        end
    endtask

    // Gates with CAL and LOAD low, as the macro runs after trim. DECISION alternates, since the code must
    // ignore it whatever the comparator reads.
    task automatic idle(input logic [4:0] kept_code, input logic kept_done);
        for (int index = 1; index <= IDLE_GATES; index++) begin
            gate(1'b1, 1'((index + idle_count) % 2));
            if (code !== kept_code || done !== kept_done)
                fail($sformatf("gate %0d with CAL low moved the code from %b to %b and DONE from %b to %b",
                               index, kept_code, code, kept_done, done));
        end
    endtask

    function automatic int sweep_start;
        return THRESHOLD_UV - trip_uv[0] - SWEEP_MARGIN_UV;
    endfunction

    function automatic int sweep_end;
        return THRESHOLD_UV - trip_uv[CODES - 1] + SWEEP_MARGIN_UV;
    endfunction

    // Offsets of the abort and reset runs: both ends of the range and three codes inside it
    function automatic int picked_offset(input int index);
        case (index % 5)
            0: return sweep_start();
            1: return sweep_end();
            2: return THRESHOLD_UV - trip_uv[3] - 400;
            3: return THRESHOLD_UV - trip_uv[16] + 1100;
            default: return THRESHOLD_UV - trip_uv[26] - 1700;
        endcase
    endfunction

    int sweep_count = 0;
    int last_offset = 0;
    int aborted_count = 0;
    int reset_count = 0;

    initial begin
        read_table();
        rstn = 1'b0;
        #100 rstn = 1'b1;
        started = 1'b1;

        // Offset sweep across the trim range and beyond both ends
        for (offset_uv = sweep_start(); offset_uv <= sweep_end(); offset_uv += SWEEP_STEP_UV) begin
            load_other();
            cal = 1'b1;
            search(SEARCH_GATES + HOLD_GATES);
            cal = 1'b0;
            idle(code, 1'b1);
            idle_count++;
            last_offset = offset_uv;
            sweep_count++;
        end
        $display("sweep: %0d searches, offsets %0d to %0d uV in %0d uV steps",
                 sweep_count, sweep_start(), last_offset, SWEEP_STEP_UV);

        // CAL falls after each gate of a search, then a new search runs at another offset
        for (int stop = 1; stop < SEARCH_GATES; stop++) begin
            for (int round = 0; round < 3; round++) begin
                offset_uv = picked_offset(stop + round);
                load_other();
                cal = 1'b1;
                search(stop);
                cal = 1'b0;
                idle(code, 1'b0);
                offset_uv = picked_offset(stop + round + 2);
                cal = 1'b1;
                search(SEARCH_GATES + HOLD_GATES);
                cal = 1'b0;
                idle(code, 1'b1);
                idle_count++;
                aborted_count++;
            end
        end
        $display("aborted: %0d searches after CAL fell", aborted_count);

        // RSTN after each gate of a search and of the hold, with CAL high throughout
        for (int stop = 0; stop < SEARCH_GATES + HOLD_GATES; stop++) begin
            for (int round = 0; round < 3; round++) begin
                offset_uv = picked_offset(stop + round);
                load_other();
                cal = 1'b1;
                search(stop);
                rstn = 1'b0;
                #1;
                if (code !== MIDSCALE || done !== 1'b0)
                    fail($sformatf("RSTN after gate %0d of a search gave code %b and DONE %b", stop, code, done));
                gate();
                if (code !== MIDSCALE || done !== 1'b0)
                    fail($sformatf("a gate under RSTN moved the code to %b and DONE to %b", code, done));
                rstn = 1'b1;
                offset_uv = picked_offset(stop + round + 1);
                search(SEARCH_GATES + HOLD_GATES);
                cal = 1'b0;
                idle(code, 1'b1);
                idle_count++;
                reset_count++;
            end
        end
        $display("reset: %0d searches after RSTN", reset_count);
        $display("idle: %0d searches, each followed by %0d gates with CAL and LOAD low", idle_count, IDLE_GATES);

        if (failures > SHOWN_FAILURES)
            $display("%0d more failures not shown", failures - SHOWN_FAILURES);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
