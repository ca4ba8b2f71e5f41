`timescale 1ns / 1ps

module brodem_cal_reset_tb;

    localparam real PERIOD_NS = 4000.0;
    localparam real VALID_HIGH_NS = 150.0;

    // inputs stay unknown until driven, as a chip's can while its supply rises
    logic       valid;
    logic       rst_n;
    logic       cal;
    logic       data;
    logic [3:0] trim;
    logic       done;

    int unknowns = 0;

    brodem_cal dut (
        .valid(valid),
        .rst_n(rst_n),
        .cal(cal),
        .data(data),
        .trim(trim),
        .done(done)
    );

    function automatic int unknown_bits();
        int count = 0;
        for (int index = 0; index < 4; index++)
            if (trim[index] === 1'bx || trim[index] === 1'bz) count++;
        if (done === 1'bx || done === 1'bz) count++;
        return count;
    endfunction

    initial begin
        // RESET
        #100 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        #100;
        unknowns += unknown_bits();
        $display("after reset: trim %b done %b", trim, done);

        // FIRST STROBES, CAL LOW, DATA UNKNOWN
        cal = 1'b0;
        repeat (4) begin
            #(PERIOD_NS - VALID_HIGH_NS) valid = 1'b1;
            #(VALID_HIGH_NS) valid = 1'b0;
        end
        #100;
        unknowns += unknown_bits();
        $display("after strobes: trim %b done %b", trim, done);

        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
