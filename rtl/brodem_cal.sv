// Start-up trim calibration of brodem by successive approximation on the decisions of 50% symbols.
module brodem_cal #(
    parameter int VOTES = 8,   // decisions counted for each bit
    parameter int SETTLE = 1   // decisions dropped after each code change
) (
    input  logic       valid,  // decision strobe; data is read on its falling edge
    input  logic       rst_n,
    input  logic       cal,    // envelope carries 50% symbols while high
    input  logic       data,
    output logic [3:0] trim,
    output logic       done
);

    localparam int COUNT_BITS = $clog2(VOTES + SETTLE + 1);

    logic [3:0]            kept;      // bits decided so far
    logic [1:0]            bit_index;
    logic [COUNT_BITS-1:0] seen;      // decisions since the code changed
    logic [COUNT_BITS-1:0] ones;
    logic                  last_bit;
    logic                  keep;

    // TRIAL CODE
    // A one at 50% means the threshold lies below 50%, so the bit under trial stays set.
    assign trim     = done ? kept : (kept | (4'b0001 << bit_index));
    assign last_bit = (bit_index == 2'd0);
    assign keep     = (ones + COUNT_BITS'(data)) > COUNT_BITS'(VOTES / 2);

    // SEARCH
    always_ff @(negedge valid or negedge rst_n) begin
        if (!rst_n) begin
            kept      <= 4'b0000;
            bit_index <= 2'd3;
            seen      <= '0;
            ones      <= '0;
            done      <= 1'b0;
        end else if (cal && !done) begin
            if (seen < COUNT_BITS'(SETTLE)) begin
                seen <= seen + 1'b1;
            end else if (seen < COUNT_BITS'(SETTLE + VOTES - 1)) begin
                seen <= seen + 1'b1;
                ones <= ones + COUNT_BITS'(data);
            end else begin
                if (keep) kept[bit_index] <= 1'b1;
                seen <= '0;
                ones <= '0;
                if (last_bit) done <= 1'b1;
                else bit_index <= bit_index - 1'b1;
            end
        end
    end

endmodule
