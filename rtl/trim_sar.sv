// Successive-approximation search for the comparator trim code.
// The first falling CLK edge with CAL high after one with CAL low (or after LOAD or RSTN) loads 10000, and
// each of the next five takes one bit from the MSB down: a 1 on DECISION (the anode read above the threshold)
// clears the bit under trial, a 0 keeps it, and the next bit is set for trial. DONE rises with the last
// decision and stays until a new search, a load or RSTN. LOAD with CODE_IN sets the code on a falling edge.
module trim_sar (
    input  logic       clk,
    input  logic       rstn,
    input  logic       cal,
    input  logic       load,
    input  logic [4:0] code_in,
    input  logic       decision,
    output logic [4:0] code,
    output logic       done
);

    localparam logic [4:0] MIDSCALE = 5'b10000;

    // 0: waiting for CAL, 1 to 5: bit 4 to 0 under trial, 6: finished with CAL still high
    localparam logic [2:0] READY = 3'd0;
    localparam logic [2:0] FINISHED = 3'd6;

    logic [2:0] step;
    logic [4:0] trial;

    always_comb begin
        case (step)
            3'd1:    trial = 5'b10000;
            3'd2:    trial = 5'b01000;
            3'd3:    trial = 5'b00100;
            3'd4:    trial = 5'b00010;
            3'd5:    trial = 5'b00001;
            default: trial = 5'b00000;
        endcase
    end

    always_ff @(negedge clk or negedge rstn) begin
        if (!rstn) begin
            code <= MIDSCALE;
            step <= READY;
            done <= 1'b0;
        end else if (load) begin
            code <= code_in;
            step <= READY;
            done <= 1'b0;
        end else if (!cal) begin
            step <= READY;
        end else if (step == READY) begin
            code <= MIDSCALE;
            step <= 3'd1;
            done <= 1'b0;
        end else if (step != FINISHED) begin
            code <= (decision ? (code & ~trial) : code) | (trial >> 1);
            step <= step + 3'd1;
            done <= (step == 3'd5);
        end
    end

endmodule
