`timescale 1ns / 10ps

// Reset test of the trim search: RSTN alone must give known outputs while every other input is unknown,
// and the outputs must stay known once RSTN is released with known inputs
module sar_reset;

    logic clk;
    logic rstn;
    logic cal;
    logic load;
    logic [4:0] code_in;
    logic decision;
    wire [4:0] code;
    wire done;

    trim_sar dut (
        .clk(clk), .rstn(rstn), .cal(cal), .load(load), .code_in(code_in), .decision(decision),
        .code(code), .done(done)
    );

    // output bits seen as x or z at any sample, DONE as bit 5
    logic [5:0] unknown = 6'b000000;
    int samples = 0;

    task automatic sample;
        logic [5:0] outputs;
        outputs = {done, code};
        for (int index = 0; index < 6; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown[index] = 1'b1;
        samples++;
    endtask

    function automatic logic level(input int index);
        case (index % 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    initial begin
        clk = 1'bx;
        rstn = 1'bx;
        cal = 1'bx;
        load = 1'bx;
        code_in = 5'bxxxxx;
        decision = 1'bx;
        #10 rstn = 1'b0;
        #10 sample();

        // Inputs step through 0, 1 and x under reset, CLK through every edge
        for (int step = 0; step < 18; step++) begin
            clk = level(step);
            cal = level(step / 3);
            load = level(step / 9 + step);
            code_in = {5{level(step + 1)}};
            decision = level(step + 2);
            #5 sample();
        end

        clk = 1'bx;
        cal = 1'bx;
        load = 1'bx;
        code_in = 5'bxxxxx;
        decision = 1'bx;
        #5 sample();
        $display("after reset, %0d samples: code %b, done %b", samples, code, done);

        // Release with CAL high. A step register left out of the reset shows only in the gate netlist, because
        // the RTL's if on an unknown step takes its else branch and leaves the outputs known.
        clk = 1'b1;
        cal = 1'b1;
        load = 1'b0;
        code_in = 5'b01101;
        decision = 1'b0;
        #5 rstn = 1'b1;
        for (int cycle = 0; cycle < 8; cycle++) begin
            #5 clk = 1'b0;
            #5 sample();
            decision = ~decision;
            clk = 1'b1;
        end

        $display("after release, 8 cycles with CAL high: code %b, done %b", code, done);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
