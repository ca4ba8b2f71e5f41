`timescale 1ns / 1ps

module brodem_cal_tb;

    localparam int SETTLE = 1;
    localparam int VOTES = 8;
    localparam int SEARCH_STROBES = 4 * (SETTLE + VOTES);
    localparam int IDLE_STROBES = 3;      // before cal rises
    localparam int HOLD_HIGH_STROBES = 2 * (SETTLE + VOTES) + 2;
    localparam int HOLD_LOW_STROBES = 4;
    localparam real PERIOD_NS = 4000.0;   // fast range
    localparam real VALID_DELAY_NS = 200.0;
    localparam real DATA_LEAD_NS = 20.0;
    localparam real VALID_HIGH_NS = 150.0;

    logic       valid = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal = 1'b0;
    logic       data = 1'b0;
    logic [3:0] trim;
    logic       done;

    brodem_cal dut (
        .valid(valid),
        .rst_n(rst_n),
        .cal(cal),
        .data(data),
        .trim(trim),
        .done(done)
    );

    // CASE UNDER TEST
    string  label;
    real    offset;
    real    sigma;
    integer seed;
    real    threshold[16];

    int cases = 0;
    int failures = 0;

    // DEMODULATOR
    function automatic logic decide(input logic [3:0] code);
        real noise;
        noise = sigma * $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
        return 50.0 + noise > threshold[code] + offset;
    endfunction

    // One symbol ends at the envelope's falling edge when this task starts.
    task automatic strobe(input logic decision);
        #(VALID_DELAY_NS - DATA_LEAD_NS) data = decision;
        #(DATA_LEAD_NS) valid = 1'b1;
        #(VALID_HIGH_NS) valid = 1'b0;
        #(PERIOD_NS - VALID_DELAY_NS - VALID_HIGH_NS);
    endtask

    // EXPECTED CODES
    // The right code is the largest one whose threshold plus offset lies below 50% (code 0
    // if none). A threshold within 4 sigma of 50% can be decided either way, so both codes
    // beside that crossing (the code itself and the one below it) are accepted as well.
    function automatic logic [15:0] accepted_codes();
        logic [15:0] accepted = '0;
        int right = 0;
        real margin;
        for (int code = 0; code < 16; code++)
            if (threshold[code] + offset < 50.0) right = code;
        accepted[right] = 1'b1;
        for (int code = 0; code < 16; code++) begin
            margin = threshold[code] + offset - 50.0;
            if (margin < 0.0) margin = -margin;
            if (margin <= 4.0 * sigma) begin
                accepted[code] = 1'b1;
                if (code > 0) accepted[code - 1] = 1'b1;
            end
        end
        return accepted;
    endfunction

    function automatic string yes_no(input bit value);
        return value ? "yes" : "no";
    endfunction

    function automatic string code_list(input logic [15:0] codes);
        string text;
        text = "";
        for (int code = 0; code < 16; code++)
            if (codes[code]) begin
                if (text.len() == 0) text = $sformatf("%0d", code);
                else text = {text, "/", $sformatf("%0d", code)};
            end
        return text;
    endfunction

    // ONE CASE
    task automatic run_case();
        logic [3:0]  start_code;
        logic [3:0]  final_code;
        logic [15:0] accepted;
        logic        decision;
        int          done_at = 0;
        bit          idle = 1'b1;
        bit          paced;
        bit          held = 1'b1;
        bit          pass;

        accepted = accepted_codes();

        // Reset falls after time 0, because Verilator 5.032 misses an edge at time 0.
        #100 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #100;

        // strobes before cal must leave the search at its start
        repeat (IDLE_STROBES) begin
            strobe(decide(trim));
            if (trim !== 4'd8 || done !== 1'b0) idle = 1'b0;
        end

        cal = 1'b1;
        paced = 1'b1;

        // search, then hold with cal high and with cal low
        for (int count = 1; count <= SEARCH_STROBES + HOLD_HIGH_STROBES + HOLD_LOW_STROBES; count++) begin
            // The first strobe carries no symbol and a symbol that spans a code change has not
            // settled, so both are decided the wrong way on purpose.
            decision = decide(trim);
            if (count == 1 || trim !== start_code) decision = !decision;
            start_code = trim;

            if (count == SEARCH_STROBES + HOLD_HIGH_STROBES + 1) cal = 1'b0;
            strobe(decision);

            // a trial code lasts exactly SETTLE + VOTES strobes
            if (count <= SEARCH_STROBES && count % (SETTLE + VOTES) != 0 && trim !== start_code)
                paced = 1'b0;

            if (done === 1'b1 && done_at == 0) begin
                done_at = count;
                final_code = trim;
            end
            if (count > SEARCH_STROBES && (done !== 1'b1 || trim !== final_code)) held = 1'b0;
        end
        cal = 1'b0;

        pass = idle && done_at == SEARCH_STROBES && paced && held && accepted[final_code] === 1'b1;
        if (!pass) failures++;
        $display("case %0d %s offset %.4f sigma %.4f code %0d accepted %s idle %s done_at %0d paced %s held %s %s",
                 cases, label, offset, sigma, final_code, code_list(accepted), yes_no(idle), done_at,
                 yes_no(paced), yes_no(held), pass ? "pass" : "FAIL");
    endtask

    // CASE FILE
    initial begin
        string  path;
        integer file;
        integer fields;
        real    value;

        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        // Icarus returns 0 at the end of the file and Verilator -1
        fields = $fscanf(file, "%s %f %f %d", label, offset, sigma, seed);
        while (fields > 0) begin
            if (fields != 4) $fatal(1, "case %0d of %s is garbled", cases + 1, path);
            for (int code = 0; code < 16; code++) begin
                fields = $fscanf(file, "%f", value);
                if (fields != 1) $fatal(1, "case %0d of %s lacks code %0d", cases + 1, path, code);
                threshold[code] = value;
            end
            cases++;
            run_case();
            fields = $fscanf(file, "%s %f %f %d", label, offset, sigma, seed);
        end
        $fclose(file);

        if (cases == 0) $fatal(1, "no case in %s", path);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
