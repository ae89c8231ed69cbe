// ==============================================================================
// tb_code.sv   Self-checking testbench of the code-forming function
// ==============================================================================

`timescale 1ns / 1ps

module tb_code;

    logic [5:0]  kf;
    logic [24:0] fine;
    logic [24:0] cal;
    logic [10:0] dout;
    logic [2:0]  dfrac;
    logic        err;
    logic [9:0]  nf;
    logic [9:0]  ncal;

    lacramp_code dut (
        .KF    (kf),
        .FINE  (fine),
        .CAL   (cal),
        .DOUT  (dout),
        .DFRAC (dfrac),
        .ERR   (err),
        .NF    (nf),
        .NCAL  (ncal)
    );

    logic [24:0] count_word;
    logic [4:0]  count_cycles;
    logic [4:0]  count_phase;
    logic        count_bad;

    lacramp_decode decode (
        .WORD   (count_word),
        .CYCLES (count_cycles),
        .PHASE  (count_phase),
        .BAD    (count_bad)
    );

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input logic ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Ring word model
    // ------------------------------------------------------------------------------

    function automatic logic [14:0] johnson(input int phase);
        logic [14:0] thermo;
        for (int k = 0; k < 15; k++)
            thermo[k] = (phase <= 15) ? (k < phase) : (k >= phase - 15);
        return thermo;
    endfunction

    function automatic logic [24:0] ring_word(input int n);
        logic [14:0] thermo;
        logic [4:0]  count_a, count_b;
        thermo  = johnson(n % 30);
        count_a = 5'((n / 30) % 32);
        count_b = 5'(((n + 15) / 30) % 32);
        return {count_b, count_a, thermo ^ 15'h5555};
    endfunction

    // ------------------------------------------------------------------------------
    // Known answers
    // ------------------------------------------------------------------------------

    // atoi is not used, because it drops the sign in this simulator.
    function automatic int to_integer(input string text);
        int result;
        result = 0;
        for (int i = (text[0] == "-") ? 1 : 0; i < text.len(); i++)
            result = 10 * result + (text[i] - "0");
        return (text[0] == "-") ? -result : result;
    endfunction

    task automatic run_cases(input string path);
        int    file;
        int    count;
        int    line_number;
        string line, name, kf_text, fine_text, cal_text, nf_text, ncal_text;
        string err_text, dout_text, dfrac_text, detail;
        int    kf_value, dout_value, dfrac_value, err_value;
        logic  ok;

        file = $fopen(path, "r");
        if (file == 0) begin
            report("code_cases_file", 1'b0, path);
            return;
        end
        line_number = 0;
        while ($fgets(line, file) != 0 && line_number < 1000) begin
            line_number++;
            count = $sscanf(line, "%s %s %s %s %s %s %s %s %s", name, kf_text, fine_text,
                            cal_text, nf_text, ncal_text, err_text, dout_text, dfrac_text);
            if (count <= 0 || name[0] == "#")
                continue;
            if (count != 9 || fine_text.len() != 25 || cal_text.len() != 25) begin
                report($sformatf("code_cases_line_%0d", line_number), 1'b0, "garbled case line");
                continue;
            end

            kf_value = to_integer(kf_text);
            kf       = 6'(kf_value);
            for (int i = 0; i < 25; i++) begin
                fine[24 - i] = (fine_text[i] == "1");
                cal[24 - i]  = (cal_text[i] == "1");
            end
            #1;

            err_value   = to_integer(err_text);
            dout_value  = to_integer(dout_text);
            dfrac_value = to_integer(dfrac_text);
            ok = (err === err_value[0]) && (dout === dout_value[10:0])
              && ($signed(dfrac) === 3'(dfrac_value));
            if (nf_text != "-")
                ok = ok && (nf === 10'(to_integer(nf_text)));
            if (ncal_text != "-")
                ok = ok && (ncal === 10'(to_integer(ncal_text)));
            detail = $sformatf("got nf %0d ncal %0d err %0d dout %0d dfrac %0d", nf, ncal, err, dout,
                               $signed(dfrac));
            report(name, ok, detail);
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------------------------
    // Every phase pattern
    // ------------------------------------------------------------------------------
    // Each of the 32768 patterns is compared with the nearest Johnson states found
    // by brute force. A tie between phases s and s + 2 must decode as s + 1.

    task automatic phase_sweep();
        int          distance, best, first, second, phase, expect_n, misses;
        logic        expect_bad;
        logic [14:0] thermo;
        logic [14:0] states [30];
        int          bit_count [256];

        // $countones is avoided, because it misreads automatic variables here.
        for (int s = 0; s < 30; s++)
            states[s] = johnson(s);
        for (int value = 0; value < 256; value++) begin
            bit_count[value] = 0;
            for (int b = 0; b < 8; b++)
                bit_count[value] += (value >> b) & 1;
        end
        misses = 0;
        kf     = 6'd20;
        cal    = ring_word(400);
        for (int pattern = 0; pattern < 32768; pattern++) begin
            thermo = 15'(pattern);
            best   = 99;
            first  = -1;
            second = -1;
            for (int s = 0; s < 30; s++) begin
                distance = bit_count[(thermo ^ states[s]) & 8'hff] + bit_count[(thermo ^ states[s]) >> 8];
                if (distance < best) begin
                    best   = distance;
                    first  = s;
                    second = -1;
                end else if (distance == best) begin
                    second = s;
                end
            end
            expect_bad = (best > 1);
            if (second < 0)
                phase = first;
            else
                phase = (second - first == 2) ? first + 1 : (first + 29) % 30;

            // counters fixed at A = B = 5
            expect_n = (phase >= 23) ? 120 + phase : 150 + phase;
            fine     = {5'd5, 5'd5, thermo ^ 15'h5555};
            #1;
            if (err !== expect_bad || (!expect_bad && nf !== 10'(expect_n))) begin
                misses++;
                if (misses <= 5)
                    $display("  pattern %015b: nf %0d err %0d, expected nf %0d err %0d",
                             thermo, nf, err, expect_n, expect_bad);
            end
        end
        report("phase_sweep", misses == 0, $sformatf("%0d patterns wrong", misses));
    endtask

    // ------------------------------------------------------------------------------
    // Every ring count
    // ------------------------------------------------------------------------------
    // The decoder alone, as the controller uses it, must return n = 30 cycles +
    // phase for every count the 5-bit counters can hold.

    task automatic count_sweep();
        int misses;

        misses = 0;
        for (int n = 0; n < 960; n++) begin
            count_word = ring_word(n);
            #1;
            if (count_bad !== 1'b0 || 30 * count_cycles + count_phase != n || count_phase > 29) begin
                misses++;
                if (misses <= 5)
                    $display("  n %0d: cycles %0d phase %0d bad %b", n, count_cycles, count_phase,
                             count_bad);
            end
        end
        report("count_sweep", misses == 0, $sformatf("%0d counts wrong", misses));
    endtask

    // ------------------------------------------------------------------------------
    // Ratio sweep
    // ------------------------------------------------------------------------------
    // Every Ncal from 40 to 400 is tried with ten values of Nf from 0 to
    // 2 Ncal - 1, and four Ncal values with every Nf, against
    // W = floor(8 code + 1/2) in real arithmetic. No 8 code of these inputs lies
    // on a half, so double precision decides every rounding exactly.

    task automatic check_ratio(input int fine_n, input int period, inout int misses);
        int  kf_value, dout_value, dfrac_value, eighths;
        real code;

        kf_value = 2 + (fine_n + period) % 38;
        kf       = 6'(kf_value);
        fine     = ring_word(fine_n);
        cal      = ring_word(fine_n + period);
        #1;
        code    = 32.0 * kf_value - 16.0 - 32.0 * fine_n / period;
        eighths = $rtoi($floor(8.0 * code + 0.5));
        if (eighths < 0) begin
            dout_value  = 0;
            dfrac_value = 0;
        end else begin
            dout_value  = (eighths + 4) / 8;
            dfrac_value = eighths - 8 * dout_value;
        end
        if (err !== 1'b0 || dout !== 11'(dout_value) || $signed(dfrac) !== 3'(dfrac_value)
            || nf !== 10'(fine_n) || ncal !== 10'(period)) begin
            misses++;
            if (misses <= 5)
                $display("  Nf %0d Ncal %0d kf %0d: dout %0d dfrac %0d, expected %0d %0d",
                         fine_n, period, kf_value, dout, $signed(dfrac), dout_value, dfrac_value);
        end
    endtask

    task automatic ratio_sweep();
        int misses;
        int full [4] = '{40, 128, 385, 400};

        misses = 0;
        for (int period = 40; period <= 400; period++)
            for (int step = 0; step < 10; step++)
                check_ratio((step * (2 * period - 1)) / 9, period, misses);
        for (int i = 0; i < 4; i++)
            for (int fine_n = 0; fine_n < 2 * full[i]; fine_n++)
                check_ratio(fine_n, full[i], misses);
        report("ratio_sweep", misses == 0, $sformatf("%0d ratios wrong", misses));
    endtask

    // ------------------------------------------------------------------------------
    // Main
    // ------------------------------------------------------------------------------

    string path;

    initial begin
        if (!$value$plusargs("cases=%s", path))
            path = "tests/cases/code_cases.txt";
        run_cases(path);
        phase_sweep();
        count_sweep();
        ratio_sweep();
        $display("tb_code: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
